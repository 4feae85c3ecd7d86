megref startup: 10 us supply ramp at codes 0 and 63
.include ../spice/megref_core.spice
.include ../spice/megref.spice
.include ../build/decode/trim_decode.spice
.include fixture.spice

* supply ramps from zero in 10 us; its DC value serves the reference operating point
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vload vload 0 {vdd}

* trim pins follow the supply: code 0 while sw is low, code 63 while it is high
vsw sw 0 0
xdrive vdd 0 sw trim0 trim1 trim2 trim3 trim4 trim5 trim_drive from=0 to=63

* pd held low through 1 kohm
vpd pdin 0 0
rpd pdin pd 1k

xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 pd isrc0 isrc1 isnk0 isnk1 megref
vm_src0 isrc0 s0 0
vm_src1 isrc1 s1 0
vm_snk0 k0 isnk0 0
vm_snk1 k1 isnk1 0
xload s0 s1 k0 k1 vload 0 output_loads

* guide the reference operating point to the working state, away from the zero state
.nodeset v(xdut.xbody.a)=0.68 v(xdut.vgp)={vdd-0.75} v(xdut.xbody.rtop)=0.75

* Gear integration, because trapezoidal ringing in the load capacitors' current after a fast supply
* edge reads as a wrong final value.
.options method=gear

.control
set num_threads=1
let t99 = vector(2)
let state_err = vector(2)
let peak = vector(2)
let final = vector(4)
let reference = vector(4)
let output = 0
let run = 0
let worst = 0
let last = 0
let late = 0
let error = 0
let top = 0
let output_peak = vector(2)
let peak_ratio = vector(2)
let settled = 0
let ratio = 0
let current = 0
let stop = 0
let window = 0

while run lt 2
  alter vsw dc = run

  * reference: the working operating point at this code
  op
  let reference[0] = i(vm_src0)
  let reference[1] = i(vm_src1)
  let reference[2] = i(vm_snk0)
  let reference[3] = i(vm_snk1)

  * power-up from zero
  save v(vdd) i(vm_src0) i(vm_src1) i(vm_snk0) i(vm_snk1) i(vsup)
  tran 20n 40u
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
  let top = -vecmin(i(vsup))
  let peak[run] = top

  * largest output current during the start
  let top = vecmax(abs(i(vm_src0)))
  let current = vecmax(abs(i(vm_src1)))
  if current gt top
    let top = current
  end
  let current = vecmax(abs(i(vm_snk0)))
  if current gt top
    let top = current
  end
  let current = vecmax(abs(i(vm_snk1)))
  if current gt top
    let top = current
  end
  let output_peak[run] = top

  * each output's peak against its own final value
  * A final value below 1 pA is taken as 1 pA, so that a core that never started reads as a huge ratio.
  let worst = 0
  let settled = abs(final[0])
  if settled lt 1p
    let settled = 1p
  end
  let ratio = vecmax(abs(i(vm_src0))) / settled
  let worst = ratio
  let settled = abs(final[1])
  if settled lt 1p
    let settled = 1p
  end
  let ratio = vecmax(abs(i(vm_src1))) / settled
  if ratio gt worst
    let worst = ratio
  end
  let settled = abs(final[2])
  if settled lt 1p
    let settled = 1p
  end
  let ratio = vecmax(abs(i(vm_snk0))) / settled
  if ratio gt worst
    let worst = ratio
  end
  let settled = abs(final[3])
  if settled lt 1p
    let settled = 1p
  end
  let ratio = vecmax(abs(i(vm_snk1))) / settled
  if ratio gt worst
    let worst = ratio
  end
  let peak_ratio[run] = worst

  * supply and outputs for the datasheet
  set wr_singlescale
  set wr_vecnames
  if run eq 0
    wrdata startup_code0.dat v(vdd) i(vm_src0) i(vm_src1) i(vm_snk0) i(vm_snk1)
  else
    wrdata startup_code63.dat v(vdd) i(vm_src0) i(vm_src1) i(vm_snk0) i(vm_snk1)
  end

  * last time any output lies outside 1 % of its final value
  let late = 0
  let last = vecmax(time * (abs(i(vm_src0) - final[0]) gt 0.01 * abs(final[0])))
  let late = last
  let last = vecmax(time * (abs(i(vm_src1) - final[1]) gt 0.01 * abs(final[1])))
  if last gt late
    let late = last
  end
  let last = vecmax(time * (abs(i(vm_snk0) - final[2]) gt 0.01 * abs(final[2])))
  if last gt late
    let late = last
  end
  let last = vecmax(time * (abs(i(vm_snk1) - final[3]) gt 0.01 * abs(final[3])))
  if last gt late
    let late = last
  end
  let t99[run] = late

  * final state against the working operating point
  let worst = 0
  let output = 0
  while output lt 4
    let error = 100 * abs(final[output] / reference[output] - 1)
    if error gt worst
      let worst = error
    end
    let output = output + 1
  end
  let state_err[run] = worst
  let current = peak[run]
  let ratio = peak_ratio[run]
  echo "code run $&run: t99 $&late s, final against operating point $&worst %, peak supply $&current A, peak output $&top A, $&ratio times its final value"
  let run = run + 1
end

let t99_us = 1e6 * vecmax(t99)
let state_err_pct = vecmax(state_err)
let peak_ua = 1e6 * vecmax(peak)
let output_peak_ua = 1e6 * vecmax(output_peak)
let worst_ratio = vecmax(peak_ratio)
echo "t99_us = $&t99_us"
echo "state_err_pct = $&state_err_pct"
echo "peak_supply_ua = $&peak_ua"
echo "output_peak_ua = $&output_peak_ua"
echo "peak_ratio = $&worst_ratio"
.endc
.end
