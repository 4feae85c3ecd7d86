* Core start-up
.subckt startup vdd vss pd pdb a su vgp vbpc

* power-down inverter, also serving the distribution's holds
* long gates, so the off device leaks pA at ff and 85 C; it drives a few fF of hold gates
xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start the bias from a resistor, because every core copy is zero in the zero state
* Cut the branch in power-down. lvt, so that it conducts early in a supply ramp at ss and -40 C
* (doc/notes/startup-bias-switch.md); 10 kohm on, 0.2 % of the resistor.
xsb rtopb pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 4.7 Mohm, 0.21 to 0.28 uA from ss to ff
* Drawn folded, as 48 segments of 99.05 um in series. Each segment carries its own head (about
* 960 ohm with the length that the model adds), so 4754 um keeps the 4.78 Mohm of one 4800 um
* resistor at tt and 27 C.
xrb1 rtopb rb1 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb4 rb3 rb4 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb5 rb4 rb5 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb6 rb5 rb6 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb7 rb6 rb7 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb8 rb7 rb8 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb9 rb8 rb9 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb10 rb9 rb10 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb11 rb10 rb11 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb12 rb11 rb12 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb13 rb12 rb13 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb14 rb13 rb14 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb15 rb14 rb15 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb16 rb15 rb16 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb17 rb16 rb17 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb18 rb17 rb18 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb19 rb18 rb19 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb20 rb19 rb20 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb21 rb20 rb21 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb22 rb21 rb22 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb23 rb22 rb23 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb24 rb23 rb24 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb25 rb24 rb25 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb26 rb25 rb26 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb27 rb26 rb27 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb28 rb27 rb28 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb29 rb28 rb29 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb30 rb29 rb30 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb31 rb30 rb31 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb32 rb31 rb32 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb33 rb32 rb33 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb34 rb33 rb34 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb35 rb34 rb35 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb36 rb35 rb36 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb37 rb36 rb37 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb38 rb37 rb38 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb39 rb38 rb39 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb40 rb39 rb40 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb41 rb40 rb41 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb42 rb41 rb42 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb43 rb42 rb43 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb44 rb43 rb44 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb45 rb44 rb45 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb46 rb45 rb46 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb47 rb46 rb47 vss sky130_fd_pr__res_high_po w=0.35 l=99.05
xrb48 rb47 bias vss sky130_fd_pr__res_high_po w=0.35 l=99.05
* Clamp the bias line in power-down. Its diodes would let it float down as 1/t.
xhb bias pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* two units, so every copy below is ratioed from one
xnb1 bias bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb2 bias bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trickle a few nA into the sense pnp
* 36 nA at tt, a seventh of the bias by the longer gate
xnt pbias bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 4 to 10 nA, which moves the release point by 0.2 to 0.4 mV
xpt su pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Sense on four pnp units. Their emitter crosses node a when Q1 carries 1/16 of branch A,
* and the trickle holds it several hundred mV above node a at zero core current.
xq1 vss vss su sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2 vss vss su sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3 vss vss su sky130_fd_pr__pnp_05v5_W3p40L3p40
xq4 vss vss su sky130_fd_pr__pnp_05v5_W3p40L3p40

* compare su with node a
* tail 0.25 uA, two bias units
xmt tail bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt pair in weak inversion, so the tail keeps 0.2 V with node a at 0.55 V; sigma 1.4 mV
xm1 mirror a tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 compare su tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt load leaves the pair over 0.5 V at 1.62 V and -40 C; sigma 1.9 mV, 1.4 mV at the input
xm3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 compare mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Keep the load conducting while xm1 is off, and take the same current from compare.
* Without it the load's 64 um2 gate rose to vdd during engagement and slewed back on the
* tail current, which held the pull-downs on for 0.5 us after release.
* a quarter of a bias unit each, an eighth of the tail
xka mirror bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=7 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkb compare bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=7 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Hold the comparator engaged near zero current. Below about 0.4 V on node a the pair
* has too little common mode to decide, so idle pulls compare low there.
* 4 to 10 nA pull-up, the same copy as the trickle
xdu idle pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* lvt, so node a at 0.55 V sinks far more than the pull-up at ff and 85 C
xdd idle a vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* outruns the 0.28 uA that the load can source into compare
xdf compare idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Hold idle low in power-down. Node a falls there, and idle would rise and turn xdf fully on
* against the compare hold.
xhi idle pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Hold compare at vdd in power-down, so that xm5 is off. Node a empties through R2a in 0.5 us
* while su stays high for ms, which is the comparator's zero-state answer.
xhc compare pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* drive the pull-down switches
xm5 engage compare vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 engage compare vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* hold engage at vss in power-down, so the pull-downs never fight the vgp pull-up
xhe engage pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Pull vgp and vbpc down through bias copies. Their current follows the 4.7 Mohm resistor rather
* than a gate drive, so the charge taken from vgp after release stays small at ff and -40 C.
* standard Vth keeps the off switch's leakage into vgp in pA
xpg vgp engage pgs vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 24 bias units by w/l, 1.6 uA at ss and 2.5 uA at ff at -40 C. A short gate keeps the bias
* line light, so that it starts fast.
xpgs pgs bias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpb vbpc engage pbs vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* four bias units by w/l, 0.36 uA at ff and -40 C
xpbs pbs bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Pull vgp to vdd in power-down, so the core mirror and every copy are off.
* Standard Vth and l = 1 keep its leakage into vgp in pA at ff and 85 C; 20 uA on charges the
* 4.6 pF of vgp in well under 1 us.
xhg vgp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends startup
