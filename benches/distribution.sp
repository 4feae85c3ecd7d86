megref distribution: each output against five times an ideal 2 uA reference
.include ../spice/distribution.spice

vsup vdd 0 {vdd}

* ideal reference, pd low and pdb high
iref vdd ref 2u
vpd pd 0 0
vpdb pdb 0 {vdd}

* every output held by its own source
xdist vdd 0 pd pdb ref vbpc isrc0 isrc1 isnk0 isnk1 distribution
vo_src0 isrc0 0 0.4
vo_src1 isrc1 0 0.4
vo_snk0 isnk0 0 0.4
vo_snk1 isnk1 0 0.4

.control
set num_threads=1
let level = @vsup[dc]
let high = level - 0.4
let current = vector(8)
let error = vector(8)

* outputs at 0.4 V
op
let current[0] = i(vo_src0)
let current[1] = i(vo_src1)
let current[2] = -i(vo_snk0)
let current[3] = -i(vo_snk1)

* outputs at vdd - 0.4 V
alter vo_src0 dc = $&high
alter vo_src1 dc = $&high
alter vo_snk0 dc = $&high
alter vo_snk1 dc = $&high
op
let current[4] = i(vo_src0)
let current[5] = i(vo_src1)
let current[6] = -i(vo_snk0)
let current[7] = -i(vo_snk1)

* report each output and the worst against 10 uA
let error = 100 * abs(current / 10u - 1)
let isrc0_low_ua = 1e6 * current[0]
let isrc1_low_ua = 1e6 * current[1]
let isnk0_low_ua = 1e6 * current[2]
let isnk1_low_ua = 1e6 * current[3]
let isrc0_high_ua = 1e6 * current[4]
let isrc1_high_ua = 1e6 * current[5]
let isnk0_high_ua = 1e6 * current[6]
let isnk1_high_ua = 1e6 * current[7]
let worst = vecmax(error)
echo "isrc0_low_ua = $&isrc0_low_ua"
echo "isrc1_low_ua = $&isrc1_low_ua"
echo "isnk0_low_ua = $&isnk0_low_ua"
echo "isnk1_low_ua = $&isnk1_low_ua"
echo "isrc0_high_ua = $&isrc0_high_ua"
echo "isrc1_high_ua = $&isrc1_high_ua"
echo "isnk0_high_ua = $&isnk0_high_ua"
echo "isnk1_high_ua = $&isnk1_high_ua"
echo "err_max_pct = $&worst"
.endc
.end
