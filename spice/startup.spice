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
* tail 0.12 uA, one bias unit
xmt tail bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt pair in weak inversion, so the tail keeps 0.2 V with node a at 0.55 V; sigma 1.4 mV
xm1 mirror a tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 compare su tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt load leaves the pair over 0.5 V at 1.62 V and -40 C; sigma 1.9 mV, 1.4 mV at the input
xm3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 compare mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Hold the comparator engaged near zero current. Below about 0.4 V on node a the pair
* has too little common mode to decide, so idle pulls compare low there.
* 4 to 10 nA pull-up, the same copy as the trickle
xdu idle pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* lvt, so node a at 0.55 V sinks far more than the pull-up at ff and 85 C
xdd idle a vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* outruns the 0.12 uA that the load can source into compare
xdf compare idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Hold idle low in power-down. Node a falls there, and idle would rise and turn xdf fully on
* against the compare hold.
xhi idle pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Hold compare at vdd in power-down, so that xm5 is off. Node a empties through R2a in 0.5 us
* while su stays high for ms, which is the comparator's zero-state answer.
xhc compare pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Drive the pull-down gates. The sink carries current only while engaged, and once
* released it holds engage at vss, so the pull-downs are fully off.
* sources several uA with compare near the tail, off within 10 mV of vdd
xm5 engage compare vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.25 uA, two bias units; discharges the pull-down gates in about 0.5 us
xm6 engage bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7 engage bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hold engage at vss in power-down, so the pull-downs never fight the vgp pull-up
xhe engage pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pull vgp and vbpc down
* 4.7 uA at ss and 1.62 V against 0.9 uA of C dV/dt on vgp; standard Vth keeps the off leakage in pA
xpg vgp engage vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb vbpc engage vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Pull vgp to vdd in power-down, so the core mirror and every copy are off.
* Standard Vth and l = 1 keep its leakage into vgp in pA at ff and 85 C; 20 uA on charges the
* 4.6 pF of vgp in well under 1 us.
xhg vgp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends startup
