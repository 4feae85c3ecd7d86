* Megref bench fixture

* next stages: nMOS mirror input on each source, pMOS mirror input on each sink
.subckt output_loads s0 s1 k0 k1 vload vss
xns0 s0 s0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns1 s1 s1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcs0 s0 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcs1 s1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xpk0 k0 k0 vload vload sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpk1 k1 k1 vload vload sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xck0 k0 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xck1 k1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends output_loads

* trim pins through 1 kohm, moving from one code to another on a 10 ns edge of sw
.subckt trim_drive vdd vss sw trim0 trim1 trim2 trim3 trim4 trim5 from=32 to=32
.param f0 = {floor(from/1) - 2*floor(from/2)} t0 = {floor(to/1) - 2*floor(to/2)}
.param f1 = {floor(from/2) - 2*floor(from/4)} t1 = {floor(to/2) - 2*floor(to/4)}
.param f2 = {floor(from/4) - 2*floor(from/8)} t2 = {floor(to/4) - 2*floor(to/8)}
.param f3 = {floor(from/8) - 2*floor(from/16)} t3 = {floor(to/8) - 2*floor(to/16)}
.param f4 = {floor(from/16) - 2*floor(from/32)} t4 = {floor(to/16) - 2*floor(to/32)}
.param f5 = {floor(from/32) - 2*floor(from/64)} t5 = {floor(to/32) - 2*floor(to/64)}
bd0 d0 vss v = v(vdd, vss) * (f0 * (1 - v(sw, vss)) + t0 * v(sw, vss))
bd1 d1 vss v = v(vdd, vss) * (f1 * (1 - v(sw, vss)) + t1 * v(sw, vss))
bd2 d2 vss v = v(vdd, vss) * (f2 * (1 - v(sw, vss)) + t2 * v(sw, vss))
bd3 d3 vss v = v(vdd, vss) * (f3 * (1 - v(sw, vss)) + t3 * v(sw, vss))
bd4 d4 vss v = v(vdd, vss) * (f4 * (1 - v(sw, vss)) + t4 * v(sw, vss))
bd5 d5 vss v = v(vdd, vss) * (f5 * (1 - v(sw, vss)) + t5 * v(sw, vss))
r0 d0 trim0 1k
r1 d1 trim1 1k
r2 d2 trim2 1k
r3 d3 trim3 1k
r4 d4 trim4 1k
r5 d5 trim5 1k
.ends trim_drive
