megref line: code 32 at 1.62 and 1.98 V
.include ../spice/megref_core.spice
.include ../spice/megref.spice
.include ../build/decode/trim_decode.spice
.include fixture.spice

vsup vdd 0 {vdd}
vload vload 0 {vdd}

* trim pins through 1 kohm, set code by code below
vt0 d0 0 0
vt1 d1 0 0
vt2 d2 0 0
vt3 d3 0 0
vt4 d4 0 0
vt5 d5 0 0
rt0 d0 trim0 1k
rt1 d1 trim1 1k
rt2 d2 trim2 1k
rt3 d3 trim3 1k
rt4 d4 trim4 1k
rt5 d5 trim5 1k

* pd held low through 1 kohm
vpd pdin 0 0
rpd pdin pd 1k

xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 pd isrc0 isrc1 isnk0 isnk1 megref
vm_src0 isrc0 s0 0
vm_src1 isrc1 s1 0
vm_snk0 k0 isnk0 0
vm_snk1 k1 isnk1 0
xload s0 s1 k0 k1 vload 0 output_loads

.control
set num_threads=1
let current = vector(8)
let engaged = vector(2)
let supply = vector(2)
let supply[0] = 1.62
let supply[1] = 1.98
let run = 0
let vgp = 0
let ota_vds = 0
let vgp_low = 0
let ota_vds_low = 0

* code 32 at both ends of the supply range
while run lt 2
  let level = supply[run]
  alter vsup dc = level
  alter vload dc = level
  alter vt5 dc = level
  op
  let current[4 * run] = i(vm_src0)
  let current[4 * run + 1] = i(vm_src1)
  let current[4 * run + 2] = i(vm_snk0)
  let current[4 * run + 3] = i(vm_snk1)
  let engaged[run] = v(xdut.xbody.xstartup.engage)
  let vgp = v(xdut.vgp)
  let ota_vds = v(xdut.vgp) - level
  echo "at $&level V: vgp $&vgp V, OTA output device VDS $&ota_vds V"
  if run eq 0
    let vgp_low = vgp
    let ota_vds_low = ota_vds
  end
  let run = run + 1
end

* worst output's change per volt, over 10 uA
let sens = 0
let output = 0
while output lt 4
  let change = 100 * abs(current[4 + output] - current[output]) / 10u / 0.36
  if change gt sens
    let sens = change
  end
  let output = output + 1
end

let released = 1
if vecmax(engaged) gt 0.1
  let released = 0
end
if current[0] lt 5u
  let released = 0
end
echo "vgp_v = $&vgp_low"
echo "ota_vds_v = $&ota_vds_low"
echo "sens_pct_per_v = $&sens"
echo "released = $&released"
.endc
.end
