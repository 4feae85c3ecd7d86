megref startup_block: vgp pull-down engaged and released, and vgp pull-up in power-down
.include ../spice/startup.spice

vsup vdd 0 {vdd}

* pd through 1 kohm, low until the last point
vpd pdin 0 0
rpd pdin pd 1k

xstartup vdd 0 pd pdb a su vgp vbpc startup

* su fed as by the core's S unit
* 0.64 uA is that unit's current when node a crossed su in the startup bench at tt, 27 C and
* code 0 with the core from its schematic (0.84 uA at code 63), so the lower one is used.
isu vdd su 0.64u

* node a follows su, offset by vofs
vofs ofs 0 -30m
ea a ofs su 0 1

* vgp and vbpc held near their working values
vvgp vgp 0 {vdd - 0.65}
vvbpc vbpc 0 {vdd - 0.8}

* wire loads as in the macro
cw_su su 0 30f
cw_vgp vgp 0 30f
cw_vbpc vbpc 0 60f
cw_pd pd 0 20f
cw_pdb pdb 0 40f

.control
set num_threads=1

* results, made before the first analysis so that every operating point's plot sees them
let supply = 0
let engage_on_v = 0
let engage_off_v = 0
let pulldown_ua = 0
let vbpc_pulldown_ua = 0
let released_na = 0
let vbpc_released_na = 0
let pullup_ua = 0
let pdb_v = 0
let pd_high = 0
let vgp_high = 0

* engaged, node a 30 mV below su
op
let supply = v(vdd)
let engage_on_v = v(xstartup.engage)
let pulldown_ua = -1e6 * i(vvgp)
let vbpc_pulldown_ua = -1e6 * i(vvbpc)

* released, node a 30 mV above su
alter vofs dc = 30m
op
let engage_off_v = v(xstartup.engage)
let released_na = 1e9 * abs(i(vvgp))
let vbpc_released_na = 1e9 * abs(i(vvbpc))

* Raise pd and read the pull-up with vgp 0.4 V below vdd, near the end of its swing, where the
* pull-up is weakest while the core mirror still conducts.
let pd_high = supply
let vgp_high = supply - 0.4
alter vpd dc = $&pd_high
alter vvgp dc = $&vgp_high
op
let pullup_ua = 1e6 * i(vvgp)
let pdb_v = v(pdb)

* Bounds. The pull-down must outrun C dV/dt of vgp's 4.6 pF on the 1.98 V, 10 us ramp. The
* released start-up may take 4 nA from vgp at ff and 85 C. The pull-up must charge vgp across the
* whole 1.98 V in the 5 us entry time (1.8 uA) while the OTA, whose tail is one 1.4 uA mirror unit
* at code 63, still sinks from it, so 4 uA.
let pulldown_bound_ua = 1e6 * 4.6p * 1.98 / 10u
let released_bound_na = 4
let pullup_bound_ua = 4

* each margin over its bound, and the worst of the three
let pulldown_margin = pulldown_ua / pulldown_bound_ua
let floor_na = released_na
if floor_na lt 1e-6
  let floor_na = 1e-6
end
let release_margin = released_bound_na / floor_na
let pullup_margin = pullup_ua / pullup_bound_ua
let margin = pulldown_margin
if release_margin lt margin
  let margin = release_margin
end
if pullup_margin lt margin
  let margin = pullup_margin
end

echo "engage_on_v = $&engage_on_v"
echo "engage_off_v = $&engage_off_v"
echo "pdb_v = $&pdb_v"
echo "pulldown_ua = $&pulldown_ua"
echo "vbpc_pulldown_ua = $&vbpc_pulldown_ua"
echo "released_na = $&released_na"
echo "vbpc_released_na = $&vbpc_released_na"
echo "pullup_ua = $&pullup_ua"
echo "pulldown_margin = $&pulldown_margin"
echo "release_margin = $&release_margin"
echo "pullup_margin = $&pullup_margin"
echo "margin = $&margin"
.endc
.end
