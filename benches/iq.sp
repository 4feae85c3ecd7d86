megref iq: supply current of a settled power-up at code 32
.include ../spice/megref_core.spice
.include ../spice/megref.spice
.include ../build/decode/trim_decode.spice
.include fixture.spice

vsup vdd 0 pwl(0 0 10u {vdd})
vload vload 0 {vdd}

* code 32, pins following the supply
vsw sw 0 0
xdrive vdd 0 sw trim0 trim1 trim2 trim3 trim4 trim5 trim_drive from=32 to=32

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
save i(vsup) i(vm_src0) i(vm_src1)
tran 20n 40u

* supply current less the two sourced outputs, over the last 5 us
meas tran supply avg i(vsup) from=35u to=40u
meas tran src0 avg i(vm_src0) from=35u to=40u
meas tran src1 avg i(vm_src1) from=35u to=40u
let quiescent = 1e6 * (-supply - src0 - src1)
echo "quiescent_ua = $&quiescent"
.endc
.end
