megref psrr: supply rejection of every output at code 32
.include ../spice/megref_core.spice
.include ../spice/megref.spice
.include ../build/decode/trim_decode.spice
.include fixture.spice

* signal on vdd alone, the loads' supply quiet
vsup vdd 0 dc {vdd} ac 1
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

* Rejection is the relative output change over the relative supply change, (|di|/I)/(|dvdd|/vdd),
* printed as -20 log10 of that ratio, so a larger figure rejects more.
.control
set num_threads=1
let level = @vsup[dc]
let released = 1
let current = vector(4)
let rejection = vector(12)
let worst_point = vector(3)
let points = vector(3)
let points[0] = 1k
let points[1] = 100k
let points[2] = 1meg
let places = vector(3)
let places[0] = 40
let places[1] = 80
let places[2] = 100
let index = 0
let place = 0
let found = 0
let low = 0
let sens_10hz = 0
let sens_1khz = 0

* release check and output currents at the operating point
save v(xdut.xbody.xstartup.engage) i(vm_src0) i(vm_src1) i(vm_snk0) i(vm_snk1)
op
if v(xdut.xbody.xstartup.engage) gt 0.1
  let released = 0
end
if i(vm_src0) lt 5u
  let released = 0
end
let current[0] = i(vm_src0)
let current[1] = i(vm_src1)
let current[2] = i(vm_snk0)
let current[3] = i(vm_snk1)
if vecmin(abs(current)) lt 1u
  echo "Error: an output carries less than 1 uA at the operating point, so its rejection has no meaning"
  quit 1
end

* 1 V on vdd, 20 points a decade from 10 Hz to 10 MHz
ac dec 20 10 10meg
let isrc0 = -db(i(vm_src0) * level / current[0])
let isrc1 = -db(i(vm_src1) * level / current[1])
let isnk0 = -db(i(vm_snk0) * level / current[2])
let isnk1 = -db(i(vm_snk1) * level / current[3])

* worst output at each frequency
let worst = isrc0
let worst = worst * (worst le isrc1) + isrc1 * (worst gt isrc1)
let worst = worst * (worst le isnk0) + isnk0 * (worst gt isnk0)
let worst = worst * (worst le isnk1) + isnk1 * (worst gt isnk1)

* every output at 1 kHz, 100 kHz and 1 MHz
* The sweep lands on each decade within rounding, so a point more than 0.1 % off fails the run.
let index = 0
while index lt 3
  let place = places[index]
  let found = real(frequency[place])
  if abs(found / points[index] - 1) gt 1m
    echo "Error: the sweep's point $&place lies at $&found Hz, not at a decade"
    quit 1
  end
  let rejection[index] = isrc0[place]
  let rejection[3 + index] = isrc1[place]
  let rejection[6 + index] = isnk0[place]
  let rejection[9 + index] = isnk1[place]
  let worst_point[index] = worst[place]
  let index = index + 1
end

* worst output's change over 10 uA per volt of vdd, the line bench's unit, at 10 Hz and 1 kHz
let low = real(frequency[0])
if abs(low / 10 - 1) gt 1m
  echo "Error: the sweep starts at $&low Hz, not at 10 Hz"
  quit 1
end
let change = abs(i(vm_src0))
let change = change * (change ge abs(i(vm_src1))) + abs(i(vm_src1)) * (change lt abs(i(vm_src1)))
let change = change * (change ge abs(i(vm_snk0))) + abs(i(vm_snk0)) * (change lt abs(i(vm_snk0)))
let change = change * (change ge abs(i(vm_snk1))) + abs(i(vm_snk1)) * (change lt abs(i(vm_snk1)))
let sens_10hz = 100 * change[0] / 10u
let sens_1khz = 100 * change[places[0]] / 10u

* rejection against frequency for the datasheet
set wr_singlescale
set wr_vecnames
wrdata psrr.dat isrc0 isrc1 isnk0 isnk1 worst

let src0_1khz_db = rejection[0]
let src0_100khz_db = rejection[1]
let src0_1mhz_db = rejection[2]
let src1_1khz_db = rejection[3]
let src1_100khz_db = rejection[4]
let src1_1mhz_db = rejection[5]
let snk0_1khz_db = rejection[6]
let snk0_100khz_db = rejection[7]
let snk0_1mhz_db = rejection[8]
let snk1_1khz_db = rejection[9]
let snk1_100khz_db = rejection[10]
let snk1_1mhz_db = rejection[11]
let worst_10hz_db = worst[0]
let worst_1khz_db = worst_point[0]
let worst_100khz_db = worst_point[1]
let worst_1mhz_db = worst_point[2]
echo "released = $&released"
echo "src0_1khz_db = $&src0_1khz_db"
echo "src0_100khz_db = $&src0_100khz_db"
echo "src0_1mhz_db = $&src0_1mhz_db"
echo "src1_1khz_db = $&src1_1khz_db"
echo "src1_100khz_db = $&src1_100khz_db"
echo "src1_1mhz_db = $&src1_1mhz_db"
echo "snk0_1khz_db = $&snk0_1khz_db"
echo "snk0_100khz_db = $&snk0_100khz_db"
echo "snk0_1mhz_db = $&snk0_1mhz_db"
echo "snk1_1khz_db = $&snk1_1khz_db"
echo "snk1_100khz_db = $&snk1_100khz_db"
echo "snk1_1mhz_db = $&snk1_1mhz_db"
echo "worst_10hz_db = $&worst_10hz_db"
echo "worst_1khz_db = $&worst_1khz_db"
echo "worst_100khz_db = $&worst_100khz_db"
echo "worst_1mhz_db = $&worst_1mhz_db"
echo "sens_10hz_pct_per_v = $&sens_10hz"
echo "sens_1khz_pct_per_v = $&sens_1khz"
.endc
.end
