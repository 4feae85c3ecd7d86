megref func: power-up at code 31, then code 32
.include ../spice/megref_core.spice
.include ../spice/megref.spice
.include ../build/decode/trim_decode.spice
.include fixture.spice

* supplies: 10 us ramp for the IP, loads on their own rail
vsup vdd 0 pwl(0 0 10u {vdd})
vload vload 0 {vdd}

* trim pins step from 31 to 32 at 20 us, all six bits at once
vsw sw 0 pwl(0 0 20u 0 20.01u 1)
xdrive vdd 0 sw trim0 trim1 trim2 trim3 trim4 trim5 trim_drive from=31 to=32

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
save i(vm_src0) i(vm_src1) i(vm_snk0) i(vm_snk1)
tran 20n 40u

* average each output over the last 4 us
meas tran src0 avg i(vm_src0) from=36u to=40u
meas tran src1 avg i(vm_src1) from=36u to=40u
meas tran snk0 avg i(vm_snk0) from=36u to=40u
meas tran snk1 avg i(vm_snk1) from=36u to=40u

* report the worst output against 10 uA
let err = 100 * abs(vector(4))
let err[0] = 100 * abs(src0 / 10u - 1)
let err[1] = 100 * abs(src1 / 10u - 1)
let err[2] = 100 * abs(snk0 / 10u - 1)
let err[3] = 100 * abs(snk1 / 10u - 1)
let worst = vecmax(err)
let src0_ua = 1e6 * src0
echo "isrc0_ua = $&src0_ua"
echo "err_max_pct = $&worst"
.endc
.end
