* Megref core
.subckt megref_core vdd vss out vgp vbpc a rtop e7 sense su ref

xpnp a e7 vss pnp_array
* OTA output leaves on its own pin so that a testbench can break the loop there
xota vdd vss sense a out bias core_ota
xmirror vdd vgp vbpc a rtop bias su ref core_mirror

* compensation, dominant pole on vgp
* The 50 kohm puts a zero near 1 MHz against the poles at node a and the sense tap, which
* cost 10 degrees at ff and -40 C with the trim buses loading them.
* 3.2 pF; 1.8 pF left 64 degrees even before the trim buses
xcc vdd ccz sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* 50 kohm, zero near 1 MHz
xrz ccz vgp vss sky130_fd_pr__res_high_po w=0.35 l=55
.ends megref_core
