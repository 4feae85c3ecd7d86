megref pd: power-down entry, power-down current and wake-up at codes 0 and 63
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

* pd through 1 kohm: high from 2 to 22 us on 10 ns edges, set again below for each transient
* Give pd a DC value of 0, because the working operating point would otherwise follow the waveform's
* value at t = 0, which is high for the wake from the operating point in power-down.
vpd pdin 0 dc 0 pwl(0 0 2u 0 2.01u {vdd} 22u {vdd} 22.01u 0)
rpd pdin pd 1k

xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 pd isrc0 isrc1 isnk0 isnk1 megref
vm_src0 isrc0 s0 0
vm_src1 isrc1 s1 0
vm_snk0 k0 isnk0 0
vm_snk1 k1 isnk1 0
xload s0 s1 k0 k1 vload 0 output_loads

* guide the operating point to the working state, away from the zero state
.nodeset v(xdut.xbody.a)=0.68 v(xdut.vgp)={vdd-0.75} v(xdut.xbody.rtop)=0.75

* Gear integration, as in the startup bench, against trapezoidal ringing in the load capacitors
.options method=gear

.control
set num_threads=1
let level = @vsup[dc]
set sup = "$&level"
let codes = vector(2)
let codes[0] = 0
let codes[1] = 63
let rise = 2u
let fall = 22u
let op_fall = 1u
let entry = vector(2)
let pd_supply = vector(2)
let pd_early = vector(2)
let wake = vector(2)
let wake_err = vector(2)
let wake_peak = vector(2)
let pulse_ratio = vector(2)
let op_wake = vector(2)
let op_err = vector(2)
let op_peak = vector(2)
let op_ratio = vector(2)
let settled = vector(4)
let compare_v = vector(2)
let engage_v = vector(2)
let final = vector(4)
let reference = vector(4)
let released = 1
let run = 0
let code = 0
let output = 0
let worst = 0
let error = 0
let last = 0
let late = 0
let top = 0
let stop = 0
let window = 0
let current = 0
let ratio = 0
let op_state_ok = 1
let wrong = 0

while run lt 2
  let code = codes[run]
  alter vt0 dc = level * (code - 2 * floor(code / 2))
  alter vt1 dc = level * (floor(code / 2) - 2 * floor(code / 4))
  alter vt2 dc = level * (floor(code / 4) - 2 * floor(code / 8))
  alter vt3 dc = level * (floor(code / 8) - 2 * floor(code / 16))
  alter vt4 dc = level * (floor(code / 16) - 2 * floor(code / 32))
  alter vt5 dc = level * floor(code / 32)

  * reference: the working operating point at this code
  op
  if v(xdut.xbody.xstartup.engage) gt 0.1
    let released = 0
  end
  if i(vm_src0) lt 5u
    let released = 0
  end
  let reference[0] = i(vm_src0)
  let reference[1] = i(vm_src1)
  let reference[2] = i(vm_snk0)
  let reference[3] = i(vm_snk1)

  * entry, power-down and wake-up from that point
  alter @vpd[pwl] = [ 0 0 2u 0 2.01u $sup 22u $sup 22.01u 0 ]
  save v(pd) i(vsup) i(vm_src0) i(vm_src1) i(vm_snk0) i(vm_snk1) v(xdut.xbody.xstartup.compare) v(xdut.xbody.xstartup.engage) v(xdut.vgp)
  tran 20n 48u

  * last time any output carries 0.1 uA or more while pd is high
  let late = 0
  let last = vecmax(time * (abs(i(vm_src0)) ge 0.1u) * (time lt fall))
  let late = last
  let last = vecmax(time * (abs(i(vm_src1)) ge 0.1u) * (time lt fall))
  if last gt late
    let late = last
  end
  let last = vecmax(time * (abs(i(vm_snk0)) ge 0.1u) * (time lt fall))
  if last gt late
    let late = last
  end
  let last = vecmax(time * (abs(i(vm_snk1)) ge 0.1u) * (time lt fall))
  if last gt late
    let late = last
  end
  let entry[run] = late - rise

  * supply current 10 to 15 us after entry, and over the last 5 us of power-down, with the holds' states
  let window = fall - 10u
  let stop = fall - 5u
  meas tran pd_early_avg avg i(vsup) from=$&window to=$&stop
  let pd_early[run] = -pd_early_avg
  let window = fall - 5u
  meas tran pd_supply_avg avg i(vsup) from=$&window to=$&fall
  meas tran compare_avg avg v(xdut.xbody.xstartup.compare) from=$&window to=$&fall
  meas tran engage_avg avg v(xdut.xbody.xstartup.engage) from=$&window to=$&fall
  let pd_supply[run] = -pd_supply_avg
  let compare_v[run] = compare_avg
  let engage_v[run] = engage_avg

  * settled value after wake-up, the mean of the last 2 us
  let stop = vecmax(time)
  let window = stop - 2u
  let end0 = 0
  let end1 = 0
  let end2 = 0
  let end3 = 0
  meas tran end0 avg i(vm_src0) from=$&window to=$&stop
  meas tran end1 avg i(vm_src1) from=$&window to=$&stop
  meas tran end2 avg i(vm_snk0) from=$&window to=$&stop
  meas tran end3 avg i(vm_snk1) from=$&window to=$&stop
  let final[0] = end0
  let final[1] = end1
  let final[2] = end2
  let final[3] = end3

  * last time after pd falls that any output lies outside 1 % of its settled value
  let late = fall
  let last = vecmax(time * (abs(i(vm_src0) - final[0]) gt 0.01 * abs(final[0])) * (time gt fall))
  if last gt late
    let late = last
  end
  let last = vecmax(time * (abs(i(vm_src1) - final[1]) gt 0.01 * abs(final[1])) * (time gt fall))
  if last gt late
    let late = last
  end
  let last = vecmax(time * (abs(i(vm_snk0) - final[2]) gt 0.01 * abs(final[2])) * (time gt fall))
  if last gt late
    let late = last
  end
  let last = vecmax(time * (abs(i(vm_snk1) - final[3]) gt 0.01 * abs(final[3])) * (time gt fall))
  if last gt late
    let late = last
  end
  let wake[run] = late - fall

  * largest output current during wake-up
  let top = vecmax(abs(i(vm_src0)) * (time gt fall))
  let current = vecmax(abs(i(vm_src1)) * (time gt fall))
  if current gt top
    let top = current
  end
  let current = vecmax(abs(i(vm_snk0)) * (time gt fall))
  if current gt top
    let top = current
  end
  let current = vecmax(abs(i(vm_snk1)) * (time gt fall))
  if current gt top
    let top = current
  end
  let wake_peak[run] = top

  * each output's peak after pd falls against its settled value
  * A settled value below 1 pA is taken as 1 pA, so that a core that never woke reads as a huge ratio.
  let output = 0
  while output lt 4
    let settled[output] = abs(final[output])
    if settled[output] lt 1p
      let settled[output] = 1p
    end
    let output = output + 1
  end
  let worst = vecmax(abs(i(vm_src0)) * (time gt fall)) / settled[0]
  let ratio = vecmax(abs(i(vm_src1)) * (time gt fall)) / settled[1]
  if ratio gt worst
    let worst = ratio
  end
  let ratio = vecmax(abs(i(vm_snk0)) * (time gt fall)) / settled[2]
  if ratio gt worst
    let worst = ratio
  end
  let ratio = vecmax(abs(i(vm_snk1)) * (time gt fall)) / settled[3]
  if ratio gt worst
    let worst = ratio
  end
  let pulse_ratio[run] = worst

  * settled value against the working operating point
  let worst = 0
  let output = 0
  while output lt 4
    let error = 100 * abs(final[output] / reference[output] - 1)
    if error gt worst
      let worst = error
    end
    let output = output + 1
  end
  let wake_err[run] = worst

  * pd and outputs for the datasheet
  set wr_singlescale
  set wr_vecnames
  if run eq 0
    wrdata wake_code0.dat v(pd) i(vm_src0) i(vm_src1) i(vm_snk0) i(vm_snk1)
  else
    wrdata wake_code63.dat v(pd) i(vm_src0) i(vm_src1) i(vm_snk0) i(vm_snk1)
  end

  let current = pd_supply[run]
  let error = entry[run]
  let last = wake[run]
  let ratio = pulse_ratio[run]
  echo "code $&code: entry $&error s, power-down supply $&current A, compare $&compare_avg V, engage $&engage_avg V, wake $&last s, settled against operating point $&worst %, peak $&top A, $&ratio times its settled value"

  * wake-up from the operating point in power-down: pd high at t = 0, falling at 1 us
  alter @vpd[pwl] = [ 0 $sup 1u $sup 1.01u 0 ]
  tran 20n 31u

  * start in power-down: pd high, engage near vss, vgp at vdd and every output below 0.1 uA until pd falls
  * The transient's own point can fall back to a transient search without an error, so read the state
  * from the waveforms rather than trust the point.
  * Compute each test with let first, because if joins the words of a condition and breaks names.
  let wrong = 0
  let last = v(pd)[0]
  if last lt 0.9 * level
    let wrong = 1
  end
  let last = vecmax(v(xdut.xbody.xstartup.engage) * (time lt op_fall))
  if last gt 0.1
    let wrong = 1
  end
  let last = vecmin(v(xdut.vgp) + level * (time ge op_fall))
  if last lt level - 0.1
    let wrong = 1
  end
  let top = vecmax(abs(i(vm_src0)) * (time lt op_fall))
  let current = vecmax(abs(i(vm_src1)) * (time lt op_fall))
  if current gt top
    let top = current
  end
  let current = vecmax(abs(i(vm_snk0)) * (time lt op_fall))
  if current gt top
    let top = current
  end
  let current = vecmax(abs(i(vm_snk1)) * (time lt op_fall))
  if current gt top
    let top = current
  end
  if top ge 0.1u
    let wrong = 1
  end
  if wrong gt 0
    let op_state_ok = 0
  end
  let current = top

  * settled value after wake-up, the mean of the last 2 us
  let stop = vecmax(time)
  let window = stop - 2u
  let end0 = 0
  let end1 = 0
  let end2 = 0
  let end3 = 0
  meas tran end0 avg i(vm_src0) from=$&window to=$&stop
  meas tran end1 avg i(vm_src1) from=$&window to=$&stop
  meas tran end2 avg i(vm_snk0) from=$&window to=$&stop
  meas tran end3 avg i(vm_snk1) from=$&window to=$&stop
  let final[0] = end0
  let final[1] = end1
  let final[2] = end2
  let final[3] = end3

  * last time after pd falls that any output lies outside 1 % of its settled value
  let late = op_fall
  let last = vecmax(time * (abs(i(vm_src0) - final[0]) gt 0.01 * abs(final[0])) * (time gt op_fall))
  if last gt late
    let late = last
  end
  let last = vecmax(time * (abs(i(vm_src1) - final[1]) gt 0.01 * abs(final[1])) * (time gt op_fall))
  if last gt late
    let late = last
  end
  let last = vecmax(time * (abs(i(vm_snk0) - final[2]) gt 0.01 * abs(final[2])) * (time gt op_fall))
  if last gt late
    let late = last
  end
  let last = vecmax(time * (abs(i(vm_snk1) - final[3]) gt 0.01 * abs(final[3])) * (time gt op_fall))
  if last gt late
    let late = last
  end
  let op_wake[run] = late - op_fall

  * largest output current after pd falls, and against each output's settled value
  let output = 0
  while output lt 4
    let settled[output] = abs(final[output])
    if settled[output] lt 1p
      let settled[output] = 1p
    end
    let output = output + 1
  end
  let top = vecmax(abs(i(vm_src0)) * (time gt op_fall))
  let worst = top / settled[0]
  let last = vecmax(abs(i(vm_src1)) * (time gt op_fall))
  if last gt top
    let top = last
  end
  let ratio = last / settled[1]
  if ratio gt worst
    let worst = ratio
  end
  let last = vecmax(abs(i(vm_snk0)) * (time gt op_fall))
  if last gt top
    let top = last
  end
  let ratio = last / settled[2]
  if ratio gt worst
    let worst = ratio
  end
  let last = vecmax(abs(i(vm_snk1)) * (time gt op_fall))
  if last gt top
    let top = last
  end
  let ratio = last / settled[3]
  if ratio gt worst
    let worst = ratio
  end
  let op_peak[run] = top
  let op_ratio[run] = worst

  * settled value against the working operating point
  let worst = 0
  let output = 0
  while output lt 4
    let error = 100 * abs(final[output] / reference[output] - 1)
    if error gt worst
      let worst = error
    end
    let output = output + 1
  end
  let op_err[run] = worst

  * pd and outputs for the datasheet, time from the start of the transient
  if run eq 0
    wrdata wake_op_code0.dat v(pd) i(vm_src0) i(vm_src1) i(vm_snk0) i(vm_snk1)
  else
    wrdata wake_op_code63.dat v(pd) i(vm_src0) i(vm_src1) i(vm_snk0) i(vm_snk1)
  end

  let last = op_wake[run]
  let ratio = op_ratio[run]
  echo "code $&code from the operating point in power-down: largest output before pd falls $&current A, wake $&last s, settled against operating point $&worst %, peak $&top A, $&ratio times its settled value"
  let run = run + 1
end

let entry_us = 1e6 * vecmax(entry)
let pd_current_ua = 1e6 * vecmax(pd_supply)
let pd_early_ua = 1e6 * vecmax(pd_early)
let wake_us = 1e6 * vecmax(wake)
let op_wake_us = 1e6 * vecmax(op_wake)
if op_wake_us gt wake_us
  let wake_us = op_wake_us
end
let wake_state_pct = vecmax(wake_err)
let op_state_pct = vecmax(op_err)
if op_state_pct gt wake_state_pct
  let wake_state_pct = op_state_pct
end
let wake_peak_ua = 1e6 * vecmax(wake_peak)
let op_peak_ua = 1e6 * vecmax(op_peak)
let pulse_peak_ratio = vecmax(pulse_ratio)
let op_peak_ratio = vecmax(op_ratio)
let wake_peak_ratio = pulse_peak_ratio
if op_peak_ratio gt wake_peak_ratio
  let wake_peak_ratio = op_peak_ratio
end
let compare_min_v = vecmin(compare_v)
let engage_max_v = vecmax(engage_v)
echo "released = $&released"
echo "entry_us = $&entry_us"
echo "pd_current_ua = $&pd_current_ua"
echo "pd_early_ua = $&pd_early_ua"
echo "compare_min_v = $&compare_min_v"
echo "engage_max_v = $&engage_max_v"
echo "wake_us = $&wake_us"
echo "wake_state_pct = $&wake_state_pct"
echo "wake_peak_ua = $&wake_peak_ua"
echo "pulse_peak_ratio = $&pulse_peak_ratio"
echo "op_state_ok = $&op_state_ok"
echo "op_wake_us = $&op_wake_us"
echo "op_state_pct = $&op_state_pct"
echo "op_peak_ua = $&op_peak_ua"
echo "op_peak_ratio = $&op_peak_ratio"
echo "wake_peak_ratio = $&wake_peak_ratio"
.endc
.end
