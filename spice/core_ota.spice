* Core OTA
.subckt core_ota vdd vss inp inn out bias

* input pair, weak inversion at 0.5 uA each; 80 um2 each keeps the pair's offset sigma near 0.8 mV
xm1 dp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=10 as=5 pd=42 ps=21
xm2 out inn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5 as=5 pd=21 ps=21

* mirror load, lvt so that the diode side leaves the pair in saturation at 1.62 V and -40 C
xm3 dp dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=4 as=2 pd=18 ps=9
xm4 out dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2 as=2 pd=9 ps=9

* tail, 1:1 with the 1 uA bias diode; 0.5 uA/um keeps VDSsat near 0.12 V for the 0.2 V left at ff 85 C
xm5 tail bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=1 as=0.5 pd=5 ps=2.5
xm6 bias bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=1 as=0.5 pd=5 ps=2.5
.ends core_ota
