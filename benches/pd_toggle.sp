megref pd_toggle: pd toggled at 10 kHz for five cycles, codes 0 and 63
.include ../spice/megref_core.spice
.include ../spice/megref.spice
.include ../build/decode/trim_decode.spice
.include fixture.spice

vsup vdd 0 {vdd}
vload vload 0 {vdd}

* code 0 while sw is low, code 63 while it is high
vsw sw 0 0
xdrive vdd 0 sw trim0 trim1 trim2 trim3 trim4 trim5 trim_drive from=0 to=63

* pd through 1 kohm: 50 us high from 10 us, every 100 us, five times
vpd pdin 0 dc 0 pulse(0 {vdd} 10u 10n 10n 50u 100u 5)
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
let reference = vector(4)
let final = vector(4)
let t99 = vector(10)
let settled = vector(10)
let released = 1
let run = 0
let cycle = 0
let index = 0
let fall = 0
let start = 0
let stop = 0
let output = 0
let worst = 0
let error = 0
let last = 0
let late = 0

while run lt 2
  alter vsw dc = run

  * reference: the working operating point at this code
  op
  let reference[0] = i(vm_src0)
  let reference[1] = i(vm_src1)
  let reference[2] = i(vm_snk0)
  let reference[3] = i(vm_snk1)
  if v(xdut.xbody.xstartup.engage) gt 0.1
    let released = 0
  end

  save i(vm_src0) i(vm_src1) i(vm_snk0) i(vm_snk1) v(xdut.xbody.xstartup.engage)
  tran 20n 510u

  * each wake-up, settled over 5 us that end 0.5 us before the next entry
  let cycle = 0
  while cycle lt 5
    let fall = 60.01u + cycle * 100u
    let start = fall + 44.5u
    let stop = fall + 49.5u
    meas tran end0 avg i(vm_src0) from=$&start to=$&stop
    meas tran end1 avg i(vm_src1) from=$&start to=$&stop
    meas tran end2 avg i(vm_snk0) from=$&start to=$&stop
    meas tran end3 avg i(vm_snk1) from=$&start to=$&stop
    meas tran engage_end avg v(xdut.xbody.xstartup.engage) from=$&start to=$&stop
    let final[0] = end0
    let final[1] = end1
    let final[2] = end2
    let final[3] = end3

    * last time in this wake that any output lies outside 1 % of its settled value
    let late = fall
    let last = vecmax(time * (abs(i(vm_src0) - final[0]) gt 0.01 * abs(final[0])) * (time gt fall) * (time lt stop))
    if last gt late
      let late = last
    end
    let last = vecmax(time * (abs(i(vm_src1) - final[1]) gt 0.01 * abs(final[1])) * (time gt fall) * (time lt stop))
    if last gt late
      let late = last
    end
    let last = vecmax(time * (abs(i(vm_snk0) - final[2]) gt 0.01 * abs(final[2])) * (time gt fall) * (time lt stop))
    if last gt late
      let late = last
    end
    let last = vecmax(time * (abs(i(vm_snk1) - final[3]) gt 0.01 * abs(final[3])) * (time gt fall) * (time lt stop))
    if last gt late
      let late = last
    end
    let index = 5 * run + cycle
    let t99[index] = late - fall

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
    let settled[index] = worst
    if worst gt 1
      let released = 0
    end
    if engage_end gt 0.1
      let released = 0
    end
    let last = t99[index]
    echo "code run $&run, wake $&cycle: t99 $&last s after pd falls, settled against operating point $&worst %, engage $&engage_end V"
    let cycle = cycle + 1
  end
  let run = run + 1
end

let t99_us = 1e6 * vecmax(t99)
let state_err_pct = vecmax(settled)
echo "released = $&released"
echo "t99_us = $&t99_us"
echo "state_err_pct = $&state_err_pct"
.endc
.end
