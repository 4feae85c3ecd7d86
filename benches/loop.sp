megref loop: OTA loop opened at the OTA output, codes 0, 32 and 63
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

* Tian probe between the OTA output and vgp
xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 pd isrc0 isrc1 isnk0 isnk1 out vgp megref_body
vprobe out vgp dc 0 ac 0
iprobe 0 vgp dc 0 ac 0

vm_src0 isrc0 s0 0
vm_src1 isrc1 s1 0
vm_snk0 k0 isnk0 0
vm_snk1 k1 isnk1 0
xload s0 s1 k0 k1 vload 0 output_loads

.control
set num_threads=1
let level = @vsup[dc]
let codes = vector(3)
let codes[0] = 0
let codes[1] = 32
let codes[2] = 63
let pm_code = vector(3)
let unity_code = vector(3)
let margin_code = vector(3)
let run = 0
let code = 0
let released = 1
let measured = 1
let margin_mv = 0
let vgp_v = 0
let ota_vds_v = 0
let pm = 0
let unity_khz = 0
let dc_gain_db = 0

while run lt 3
  let code = codes[run]
  alter vt0 dc = level * (code - 2 * floor(code / 2))
  alter vt1 dc = level * (floor(code / 2) - 2 * floor(code / 4))
  alter vt2 dc = level * (floor(code / 4) - 2 * floor(code / 8))
  alter vt3 dc = level * (floor(code / 8) - 2 * floor(code / 16))
  alter vt4 dc = level * (floor(code / 16) - 2 * floor(code / 32))
  alter vt5 dc = level * floor(code / 32)

  * release check at the operating point
  op
  if v(xdut.xstartup.engage) gt 0.1
    let released = 0
  end
  if i(vm_src0) lt 5u
    let released = 0
  end
  let margin_code[run] = 1000 * (v(xdut.a) - v(xdut.su))

  * keep the headroom figures of code 32, the code that production reads and the line bench prints
  if code eq 32
    let vgp_v = v(vgp)
    let ota_vds_v = v(vgp) - v(vdd)
  end

  * voltage injection, then current injection
  * Each pass makes new plots, so the first one's name is kept to reach its vectors later.
  alter vprobe acmag=1
  ac dec 20 10 100meg
  set voltage_plot = $curplot
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 20 10 100meg
  alter iprobe acmag=0

  * loop gain from both injections
  let tv = -{$voltage_plot}.v(out) / {$voltage_plot}.v(vgp)
  let ti = -i(vprobe) / (1 + i(vprobe))
  let loop_gain = (tv * ti - 1) / (tv + ti + 2)
  let gain_db = db(loop_gain)
  let phase = 180 / pi * cph(loop_gain)

  * loop gain and phase for the datasheet
  set wr_singlescale
  set wr_vecnames
  if code eq 0
    wrdata loop_code0.dat gain_db phase
  end
  if code eq 32
    wrdata loop_code32.dat gain_db phase
  end
  if code eq 63
    wrdata loop_code63.dat gain_db phase
  end

  * A failed meas keeps the old value, so each starts from a value that no real loop gives.
  let unity_hz = -1
  let phase_unity = 1000
  let gain_low_db = -1000
  meas ac unity_hz when gain_db=0
  meas ac phase_unity find phase when gain_db=0
  meas ac gain_low_db find gain_db at=10
  if unity_hz lt 0
    let measured = 0
  end
  if phase_unity gt 360
    let measured = 0
  end
  if gain_low_db lt -999
    let measured = 0
  end
  let pm_code[run] = 180 + phase_unity
  let unity_code[run] = unity_hz / 1000
  if run eq 0
    let dc_gain_db = gain_low_db
  end
  if gain_low_db lt dc_gain_db
    let dc_gain_db = gain_low_db
  end
  let pm = pm_code[run]
  let unity_khz = unity_code[run]
  let margin_mv = margin_code[run]
  echo "code $&code: phase margin $&pm deg at $&unity_khz kHz, gain at 10 Hz $&gain_low_db dB, release margin $&margin_mv mV"
  let run = run + 1
end

* worst over the codes, with the unity frequency of the worst margin
let pm = pm_code[0]
let unity_khz = unity_code[0]
let run = 1
while run lt 3
  if pm_code[run] lt pm
    let pm = pm_code[run]
    let unity_khz = unity_code[run]
  end
  let run = run + 1
end
let margin_mv = vecmin(margin_code)
echo "vgp_v = $&vgp_v"
echo "ota_vds_v = $&ota_vds_v"
echo "released = $&released"
echo "release_margin_mv = $&margin_mv"
if measured eq 1
  echo "dc_gain_db = $&dc_gain_db"
  echo "unity_khz = $&unity_khz"
  echo "pm_deg = $&pm"
else
  echo "a loop-gain measure failed at one code or more, so no gain, unity frequency or phase margin is printed"
end
.endc
.end
