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
xrb rtopb bias vss sky130_fd_pr__res_high_po w=0.35 l=4800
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
