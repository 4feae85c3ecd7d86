megref trim: every code at one corner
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
let level = @vsup[dc]
let current = vector(256)
let engaged = vector(64)
let code = 0
let step = 0
let step_min = 100
let step_max = -100
let range_up = 1000
let range_down = 1000
let output = 0
let base = 0
let up = 0
let down = 0
let released = 1
let isrc0_mid_ua = 0

* operating point at every code
while code lt 64
  alter vt0 dc = level * (code - 2 * floor(code / 2))
  alter vt1 dc = level * (floor(code / 2) - 2 * floor(code / 4))
  alter vt2 dc = level * (floor(code / 4) - 2 * floor(code / 8))
  alter vt3 dc = level * (floor(code / 8) - 2 * floor(code / 16))
  alter vt4 dc = level * (floor(code / 16) - 2 * floor(code / 32))
  alter vt5 dc = level * floor(code / 32)
  op
  let current[code] = i(vm_src0)
  let current[64 + code] = i(vm_src1)
  let current[128 + code] = i(vm_snk0)
  let current[192 + code] = i(vm_snk1)
  let engaged[code] = v(xdut.xbody.xstartup.engage)
  let code = code + 1
end

* steps between adjacent codes, every output
while output lt 4
  let base = 64 * output
  let code = 0
  while code lt 63
    let step = 100 * (current[base + code + 1] / current[base + code] - 1)
    echo "step output $&output code $&code to next: $&step %"
    if step lt step_min
      let step_min = step
    end
    if step gt step_max
      let step_max = step
    end
    let code = code + 1
  end
  let up = 100 * (current[base + 63] / current[base + 32] - 1)
  let down = 100 * (1 - current[base] / current[base + 32])
  echo "range output $&output: up $&up % down $&down %"
  if up lt range_up
    let range_up = up
  end
  if down lt range_down
    let range_down = down
  end
  let output = output + 1
end

* start-up released at every code
if vecmax(engaged) gt 0.1
  let released = 0
end

let isrc0_mid_ua = 1e6 * current[32]
echo "isrc0_mid_ua = $&isrc0_mid_ua"
echo "step_min_pct = $&step_min"
echo "step_max_pct = $&step_max"
echo "range_up_pct = $&range_up"
echo "range_down_pct = $&range_down"
echo "released = $&released"

* every code's currents for the datasheet, in a plot of their own with the code as its scale
setplot new
let code_axis = vector(64)
let isrc0 = current[0,63]
let isrc1 = current[64,127]
let isnk0 = current[128,191]
let isnk1 = current[192,255]
setscale code_axis
set wr_singlescale
set wr_vecnames
wrdata trim.dat isrc0 isrc1 isnk0 isnk1
.endc
.end
