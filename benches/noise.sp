megref noise: output current noise of isrc0 and isnk0 at code 32
.include ../spice/megref_core.spice
.include ../spice/megref.spice
.include ../build/decode/trim_decode.spice
.include fixture.spice

* Switch back to the default sparse solver, because ngspice has no noise analysis with the KLU
* solver that the configuration sets for every deck. The log then reads "Using SPARSE 1.3".
.options sparse

* supply with an AC value, which ngspice asks of the noise analysis' input source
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

* output currents as voltages at 1 V/A, since the noise analysis reads a node voltage
hsrc0 nsrc0 0 vm_src0 1
hsnk0 nsnk0 0 vm_snk0 1

.control
set num_threads=1
let released = 1
let density = vector(6)
let total = vector(2)
let points = vector(3)
let points[0] = 10
let points[1] = 1k
let points[2] = 100k
let index = 0
let found = 0
let place = 0

* release check at the operating point
save v(xdut.xbody.xstartup.engage) i(vm_src0) i(vm_snk0)
op
if v(xdut.xbody.xstartup.engage) gt 0.1
  let released = 0
end
if i(vm_src0) lt 5u
  let released = 0
end
let current = 1e6 * i(vm_src0)
echo "operating point: isrc0 $&current uA"

* Drop the save list before the noise analysis, because ngspice applies it there too, saves none
* of the noise vectors and skips the analysis.
delete all

* noise of each output, 20 points a decade from 10 Hz to 1 MHz
* Each noise run leaves its integrated plot current, with its spectrum in the plot before it.
noise v(nsrc0) vsup dec 20 10 1meg
let total[0] = onoise_total
setplot previous
set source_plot = $curplot
noise v(nsnk0) vsup dec 20 10 1meg
let total[1] = onoise_total
setplot previous
set sink_plot = $curplot

* densities at 10 Hz, 1 kHz and 100 kHz
* The sweep lands on each decade within rounding, so a point more than 0.1 % off fails the run.
setplot new
let frequency = {$source_plot}.frequency
let isrc0 = {$source_plot}.onoise_spectrum
let isnk0 = {$sink_plot}.onoise_spectrum
let index = 0
while index lt 3
  let place = 20 * 2 * index
  let found = frequency[place]
  if abs(found / points[index] - 1) gt 1m
    echo "Error: the sweep's point $&place lies at $&found Hz, not at a decade"
    quit 1
  end
  let density[index] = isrc0[place]
  let density[3 + index] = isnk0[place]
  let index = index + 1
end

* density against frequency for the datasheet
setscale frequency
set wr_singlescale
set wr_vecnames
wrdata noise.dat isrc0 isnk0

* The kit's res_high_po has thermal noise and no flicker noise in its model, so the trim resistors'
* flicker noise is missing from these figures.
let src0_10hz_pa = 1e12 * density[0]
let src0_1khz_pa = 1e12 * density[1]
let src0_100khz_pa = 1e12 * density[2]
let snk0_10hz_pa = 1e12 * density[3]
let snk0_1khz_pa = 1e12 * density[4]
let snk0_100khz_pa = 1e12 * density[5]
let src0_rms_pct = 100 * total[0] / 10u
let snk0_rms_pct = 100 * total[1] / 10u
echo "released = $&released"
echo "src0_10hz_pa = $&src0_10hz_pa"
echo "src0_1khz_pa = $&src0_1khz_pa"
echo "src0_100khz_pa = $&src0_100khz_pa"
echo "snk0_10hz_pa = $&snk0_10hz_pa"
echo "snk0_1khz_pa = $&snk0_1khz_pa"
echo "snk0_100khz_pa = $&snk0_100khz_pa"
echo "src0_rms_pct = $&src0_rms_pct"
echo "snk0_rms_pct = $&snk0_rms_pct"
.endc
.end
