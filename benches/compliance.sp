megref compliance: every output swept over its voltage range at code 32
.include ../spice/megref_core.spice
.include ../spice/megref.spice
.include ../build/decode/trim_decode.spice
.include fixture.spice

vsup vdd 0 {vdd}

* code 32, pins following the supply
vsw sw 0 0
xdrive vdd 0 sw trim0 trim1 trim2 trim3 trim4 trim5 trim_drive from=32 to=32

* pd held low through 1 kohm
vpd pdin 0 0
rpd pdin pd 1k

* every output on one swept voltage through its own ammeter
* A DC sweep needs gmin stepping at every point of this circuit and takes minutes, so the sweep is a
* slow ramp instead: down to 0 V in 1 ms, then up to vdd in 4 ms. At under 0.5 V/ms the pins'
* capacitance carries less than 0.001 % of the output current.
xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 pd isrc0 isrc1 isnk0 isnk1 megref
vm_src0 isrc0 out 0
vm_src1 isrc1 out 0
vm_snk0 out isnk0 0
vm_snk1 out isnk1 0
vout out 0 dc {vdd / 2} pwl(0 {vdd / 2} 10u {vdd / 2} 1010u 0 5010u {vdd})

.nodeset v(xdut.xbody.a)=0.68 v(xdut.vgp)={vdd - 0.75} v(xdut.xbody.rtop)=0.75
.options method=gear

.control
set num_threads=1
let level = @vsup[dc]
let middle = level / 2
let top = level - 0.4
let reference = vector(4)
let deviation = vector(4)
let released = 1
let worst = 0
let change = 0

* mid-rail reference and release check
op
let reference[0] = i(vm_src0)
let reference[1] = i(vm_src1)
let reference[2] = i(vm_snk0)
let reference[3] = i(vm_snk1)
if v(xdut.xbody.xstartup.engage) gt 0.1
  let released = 0
end
if reference[0] lt 5u
  let released = 0
end

* ramp the outputs and keep the waveform for the datasheet
save v(out) i(vm_src0) i(vm_src1) i(vm_snk0) i(vm_snk1) v(xdut.xbody.xstartup.engage)
tran 4u 5010u 0 4u
set wr_singlescale
set wr_vecnames
wrdata compliance.dat v(out) i(vm_src0) i(vm_src1) i(vm_snk0) i(vm_snk1)
if vecmax(v(xdut.xbody.xstartup.engage)) gt 0.1
  let released = 0
end

* worst change from mid-rail over 0.4 V to vdd - 0.4 V on the rising ramp
* The window is widened by 1 mV so that its ends count whatever the rounding of the time points.
let inside = (time gt 1010u) * (abs(v(out) - middle) lt (middle - 0.399))
let deviation[0] = 100 * vecmax(inside * abs(i(vm_src0) / reference[0] - 1))
let deviation[1] = 100 * vecmax(inside * abs(i(vm_src1) / reference[1] - 1))
let deviation[2] = 100 * vecmax(inside * abs(i(vm_snk0) / reference[2] - 1))
let deviation[3] = 100 * vecmax(inside * abs(i(vm_snk1) / reference[3] - 1))
let output = 0
while output lt 4
  let change = deviation[output]
  echo "output $&output: largest change $&change % over 0.4 to $&top V"
  let output = output + 1
end
let worst = vecmax(deviation)
let isrc0_mid_ua = 1e6 * reference[0]
echo "isrc0_mid_ua = $&isrc0_mid_ua"
echo "dev_max_pct = $&worst"
echo "released = $&released"
.endc
.end
