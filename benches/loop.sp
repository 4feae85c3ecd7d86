megref loop: OTA loop opened at the OTA output
.include ../spice/megref_core.spice
.include ../spice/megref.spice
.include ../build/decode/trim_decode.spice
.include fixture.spice

vsup vdd 0 {vdd}
vload vload 0 {vdd}

* code 32 through 1 kohm
vt0 d0 0 0
vt5 d5 0 {vdd}
rt0 d0 trim0 1k
rt1 d0 trim1 1k
rt2 d0 trim2 1k
rt3 d0 trim3 1k
rt4 d0 trim4 1k
rt5 d5 trim5 1k

* Tian probe between the OTA output and vgp
xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 isrc0 isrc1 isnk0 isnk1 out vgp megref_body
vprobe out vgp dc 0 ac 0
iprobe 0 vgp dc 0 ac 0

vm_src0 isrc0 s0 0
vm_src1 isrc1 s1 0
vm_snk0 k0 isnk0 0
vm_snk1 k1 isnk1 0
xload s0 s1 k0 k1 vload 0 output_loads

.control
set num_threads=1
op
let released = 1
if v(xdut.xstartup.engage) gt 0.1
  let released = 0
end
if i(vm_src0) lt 5u
  let released = 0
end
let margin_mv = 1000 * (v(xdut.a) - v(xdut.su))
let vgp_v = v(vgp)
let ota_vds_v = v(vgp) - v(vdd)
echo "vgp_v = $&vgp_v"
echo "ota_vds_v = $&ota_vds_v"
echo "released = $&released"
echo "release_margin_mv = $&margin_mv"

* voltage injection, then current injection
alter vprobe acmag=1
ac dec 20 10 100meg
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 10 100meg

* loop gain from both injections
let tv = -ac1.v(out) / ac1.v(vgp)
let ti = -i(vprobe) / (1 + i(vprobe))
let loop_gain = (tv * ti - 1) / (tv + ti + 2)
let gain_db = db(loop_gain)
let phase = 180 / pi * cph(loop_gain)
meas ac unity_hz when gain_db=0
meas ac phase_unity find phase when gain_db=0
meas ac dc_gain_db find gain_db at=10
let pm = 180 + phase_unity
let unity_khz = unity_hz / 1000
echo "unity_khz = $&unity_khz"
echo "pm_deg = $&pm"
.endc
.end
