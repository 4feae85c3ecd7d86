* Megref core
.subckt megref_core vdd vss out vgp vbpc a rtop e7 sense su ref

xpnp a e7 vss pnp_array
* OTA output leaves on its own pin so that a testbench can break the loop there
xota vdd vss sense a out bias core_ota
xmirror vdd vgp vbpc a rtop bias su ref core_mirror

* compensation, about 3.2 pF; 64 degrees at 1.8 pF left too little for the trim buses
xcc vdd vgp sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends megref_core
