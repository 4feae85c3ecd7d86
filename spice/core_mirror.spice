* Core mirror
.subckt core_mirror vdd vgp vbpc a rtop tail su ref

* Only these seven and a half units hang on vgp: 150 um2 of gate, about 1.3 pF, which with the
* 3.2 pF compensation MIM, the OTA's output drain and the start-up's pull-down makes about 4.6 pF.
* The distribution has references of its own, because its matched devices would add 10 to 36 pF.

* branch A, two 1 uA units; lvt keeps vgp near 0.77 V at ss, 1.62 V, -40 C
xma1 na vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.25 as=1.25 pd=6 ps=6
xma2 na vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.25 as=1.25 pd=6 ps=6
xmca a vbpc na vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.5 as=5 pd=11 ps=22

* branch B, same as A
xmb1 nb vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.25 as=1.25 pd=6 ps=6
xmb2 nb vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.25 as=1.25 pd=6 ps=6
xmcb rtop vbpc nb vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.5 as=5 pd=11 ps=22

* reference copy, 2 uA cascoded like the branches
xmr1 nr vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.25 as=1.09375 pd=6 ps=6
xmr2 nr vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.25 as=1.09375 pd=6 ps=6
xmcr ref vbpc nr vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.5 as=5 pd=11 ps=22

* OTA tail copy, one unit
xmt tail vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.25 as=1.25 pd=6 ps=6

* start-up sense copy, half a unit, uncascoded so that it conducts while vbpc is still wrong
xms su vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=4 ad=0.625 as=0.9375 pd=3.5 ps=6
.ends core_mirror
