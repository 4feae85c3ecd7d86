megref pd_modes: short pd pulses and pd held through the supply ramp, at code 0
.include ../spice/megref_core.spice
.include ../spice/megref.spice
.include ../build/decode/trim_decode.spice
.include fixture.spice

* supply and pd waveforms are set mode by mode below
vsup vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vload vload 0 {vdd}

* code 0, the lowest current and the slowest start
vsw sw 0 0
xdrive vdd 0 sw trim0 trim1 trim2 trim3 trim4 trim5 trim_drive from=0 to=0

* pd through 1 kohm
vpd pdin 0 dc 0 pwl(0 0 1 0)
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
let reference = vector(4)
let final = vector(4)
let t99 = vector(3)
let settled = vector(3)
let released = 1
let mode = 0
let release = 0
let output = 0
let worst = 0
let error = 0
let last = 0
let late = 0
let stop = 0
let window = 0

* reference: the working operating point
op
let reference[0] = i(vm_src0)
let reference[1] = i(vm_src1)
let reference[2] = i(vm_snk0)
let reference[3] = i(vm_snk1)
if v(xdut.xbody.xstartup.engage) gt 0.1
  let released = 0
end

save i(vm_src0) i(vm_src1) i(vm_snk0) i(vm_snk1) v(xdut.xbody.xstartup.engage)
while mode lt 3

  * 200 ns pulse, 2 us pulse, and pd high through the 10 us ramp until 20 us
  if mode eq 0
    alter @vsup[pwl] = [ 0 $sup 1 $sup ]
    alter @vpd[pwl] = [ 0 0 2u 0 2.01u $sup 2.2u $sup 2.21u 0 ]
    let release = 2.21u
    tran 20n 30u
  end
  if mode eq 1
    alter @vsup[pwl] = [ 0 $sup 1 $sup ]
    alter @vpd[pwl] = [ 0 0 2u 0 2.01u $sup 4u $sup 4.01u 0 ]
    let release = 4.01u
    tran 20n 30u
  end
  if mode eq 2
    alter @vsup[pwl] = [ 0 0 10u $sup ]
    alter @vpd[pwl] = [ 0 0 10u $sup 20u $sup 20.01u 0 ]
    let release = 20.01u
    tran 20n 45u
  end

  * settled value, the mean of the last 2 us
  let stop = vecmax(time)
  let window = stop - 2u
  meas tran end0 avg i(vm_src0) from=$&window to=$&stop
  meas tran end1 avg i(vm_src1) from=$&window to=$&stop
  meas tran end2 avg i(vm_snk0) from=$&window to=$&stop
  meas tran end3 avg i(vm_snk1) from=$&window to=$&stop
  meas tran engage_end avg v(xdut.xbody.xstartup.engage) from=$&window to=$&stop
  let final[0] = end0
  let final[1] = end1
  let final[2] = end2
  let final[3] = end3

  * last time after pd falls that any output lies outside 1 % of its settled value
  let late = release
  let last = vecmax(time * (abs(i(vm_src0) - final[0]) gt 0.01 * abs(final[0])))
  if last gt late
    let late = last
  end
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
  let t99[mode] = late - release

  * released: start-up let go and every output at the working operating point
  let worst = 0
  let output = 0
  while output lt 4
    let error = 100 * abs(final[output] / reference[output] - 1)
    if error gt worst
      let worst = error
    end
    let output = output + 1
  end
  let settled[mode] = worst
  if worst gt 1
    let released = 0
  end
  if engage_end gt 0.1
    let released = 0
  end
  let last = t99[mode]
  echo "mode $&mode: t99 $&last s after pd falls, settled against operating point $&worst %, engage $&engage_end V"
  let mode = mode + 1
end

let modes_t99_us = 1e6 * vecmax(t99)
let modes_state_pct = vecmax(settled)
echo "released = $&released"
echo "t99_us = $&modes_t99_us"
echo "state_err_pct = $&modes_state_pct"
.endc
.end
