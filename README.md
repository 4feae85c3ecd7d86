# Megref

Megref is a trimmed bias-current macro for a SKY130 low-power radio. It supplies four 10 µA currents,
two sourced and two sunk, to the bias mirrors of the LNA, mixer and filter. A Banba-style delta-VBE core
makes one current that is flat over temperature, a 6-bit trim scales the core's resistors, and cascoded
mirrors distribute the result. Production picks the trim code from one reading of isrc0 at code 32,
27 °C and 1.8 V.

```
 trim[5:0] ──► trim_decode ──sel[63:0]──► trim_network (R1, R2a, R2b strings, 64 taps each)
                                              │ tap, sense      │ node a
 startup ──pulls──► vgp, vbpc                 ▼                 ▼
 core_ota (+ sense tap, − node a) ──► vgp ──► core_mirror (lvt pMOS, cascoded)
                                              ├─► branch A: Q1 ×1 and R2a
                                              ├─► branch B: R1 string to Q7 ×7, R2b at the tap
                                              └─► copies: OTA tail, start-up sense, reference
 distribution: nMOS reference ──► isnk0, isnk1
                              └─► nMOS copy ──► pMOS reference ──► isrc0, isrc1
 pd ──► startup (inverter, pdb) ──► holds: vgp to vdd, start-up bias cut, compare, idle, engage
                                └─► distribution holds: bias strings cut, ref to vss, pg to vdd
```

## Results

| Row | Limit | Result | Worst case |
|---|---|---|---|
| Output at code 32, typical (func_typical) | ≤ 5 % | 0.04 % | tt |
| Output after trim, corner's own temperature and supply (func_corners) | ≤ 5 % | 1.27 % | ss_cold |
| Output after trim over −40 to 85 °C, 1.62 to 1.98 V, 0.4 V to vdd − 0.4 V, 30 samples (accuracy) | ≤ 5 % | 3.01 % | ss_cold, sample 20 |
| Smallest trim step (trim_step_min) | ≥ 0.4 % | 0.746 % | ss_cold |
| Largest trim step (trim_step_max) | ≤ 1.6 % | 1.391 % | ss_cold |
| Trim range up (trim_range_up) | ≥ 15 % | 43.0 % | ss_cold |
| Trim range down (trim_range_down) | ≥ 15 % | 23.7 % | ss_cold |
| Box TC after trim (tc, stretch tc_stretch ≤ 150) | ≤ 300 ppm/°C | 42.3 ppm/°C | tt |
| Line sensitivity (line) | ≤ 2 %/V | 0.38 %/V | ss_cold, −40 °C |
| Output-to-output mismatch σ (match) | ≤ 1 % | 0.43 % | ff_hot |
| Start-up to 1 % after a 10 µs ramp (startup) | ≤ 20 µs | 12.4 µs | ss_cold, −40 °C |
| OTA loop phase margin, codes 0, 32 and 63 (loop_pm) | ≥ 45° | 61.8° | ff_hot, −40 °C, code 0 |
| Quiescent current (quiescent) | ≤ 60 µA | 20.3 µA | tt |
| Model against transistors over −40 to 85 °C after trim (model) | ≤ 2 % | 0.13 % | ff_hot |
| Decoder testbench failures over every code and transition (logic_bench) | 0 | 0 | RTL in Icarus |
| Decoder outputs unknown once the inputs are driven (logic_reset) | 0 | 0 | RTL in Icarus |
| Routing DRC and antenna violations of the decoder (flow_violations) | 0 | 0 | |
| Decoder setup slack with a 5 % derate (flow_setup) | ≥ 0 ns | 13.835 ns | slow (ss, −40 °C, 1.60 V) |
| Decoder hold slack with a 5 % derate (flow_hold) | ≥ 0 ns | 0.493 ns | fast (ff, 100 °C, 1.95 V) |
| Output change over 0.4 V to vdd − 0.4 V at code 32, a row of the project's own (compliance) | ≤ 0.2 % | 0.191 % | ss_cold |

The power-down, peak and supply rows are the project's own. Each runs at every corner and at −40, 27 and 85 °C
unless it says otherwise.

| Row | Limit | Result | Worst case |
|---|---|---|---|
| Supply current in power-down, codes 0 and 63 (pd_current) | ≤ 1 µA | 0.023 µA | ff_hot, 85 °C |
| The same at tt and 27 °C (pd_current_typical) | ≤ 0.1 µA | 0.0018 µA | tt |
| Output current in power-down at 0.4 V and vdd − 0.4 V (pd_output) | ≤ 0.1 µA | 86 pA | ff_hot, 85 °C |
| Supply current at the operating point in power-down (pd_dc_current) | ≤ 1 µA | 0.022 µA | ff_hot, 85 °C |
| pd rising to every output below 0.1 µA (pd_entry) | ≤ 5 µs | 0.44 µs | ss_cold, −40 °C |
| pd falling to every output within 1 %, after 20 µs of power-down and from the operating point in power-down (wake) | ≤ 20 µs | 6.6 µs | ss_cold, 85 °C |
| Settled output after wake-up against the operating point (wake_state) | ≤ 1 % | 0.00003 % | ss_cold, −40 °C |
| Largest output during wake-up against its settled value, both starts (wake_peak) | ≤ 2 | 1.27 | ss_cold, −40 °C |
| Largest output during start-up from the 10 µs ramp against its settled value (startup_peak) | ≤ 2 | 1.19 | ss_cold, −40 °C |
| Current that the released start-up draws from vgp, off pull-up and pull-down together, on the drawn start-up alone (startup_hold_leak) | ≤ 1 nA | 0.0039 nA | ff_hot, 85 °C |
| 200 ns and 2 µs pd pulses, pd held through the ramp, t99 (pd_modes_t99) | ≤ 20 µs | 6.6 µs | ss_cold |
| Worst output's change over 10 µA for a 1 kHz signal on vdd, at code 32, each corner at its own temperature (line_1khz) | ≤ 2 %/V | 1.88 %/V | ss_cold |

Every analog figure above is from the macro with its core, distribution and start-up drawn and
extracted (capacitance only), and the trim network and the decoder from their schematics. The model
row compares the Verilog-A model with that same circuit. The decoder rows come from its RTL in
Icarus and from its routed layout. Every figure comes from one sign-off run, `signoff run
signoff/megref.toml` on commit d491abc, made in a working checkout outside CI, which ended in
SIGNOFF PASS after 73 min with three workers while other simulations shared the machine's 8 cores.
It also planted the five faults of that configuration and caught each of them (see below). The row
startup_hold_leak comes from the start-up's own run, below.

The accuracy row's worst case rose from 2.63 % (tt, sample 8) with the distribution and start-up
from their schematics to 3.01 % (ss_cold, sample 20) with them drawn. The likely cause is that the
extracted blocks list their devices under other names and in another order, so that each sample draws
other mismatch values than before. This was not tested. The
spread of the outputs against each other (match) stayed at 0.43 to 0.44 %.

Each drawn block has a sign-off of its own, on the same commit, and each ended in SIGNOFF PASS. Their
limits, apart from the core's locked file, are the project's own.

| Item | Limit | Core (megref_core) | Distribution | Start-up |
|---|---|---|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation | none | none | none |
| LVS against the schematic | match | 28 devices, 11 ports | 81 devices, 10 ports | 81 devices, 8 ports |
| Area | | 5,664 µm² | 18,541 µm² | 6,737 µm² |
| Wiring capacitance | | 407 fF | 1,893 fF | 282 fF |

| Configuration | Row | Limit | Result | Worst case |
|---|---|---|---|---|
| megref_core | Phase margin of the extracted core at codes 0, 32 and 63, −40, 27 and 85 °C (core_pm) | ≥ 45° | 61.8° | ff_hot, −40 °C, code 0 |
| megref_core | Planted layout fault, one Q7 emitter left off e7 (q7_emitter_open) | caught | caught by LVS | |
| distribution | Each output against five times an ideal 2 µA reference into ref, every output at 0.4 V and at vdd − 0.4 V, −40, 27 and 85 °C (distribution_ratio) | ≤ 1 % | 0.36 % | ss_cold, −40 °C, the sinks at vdd − 0.4 V |
| startup | Worst margin of the extracted start-up, −40, 27 and 85 °C (startup_block) | ≥ 1 | 1.71 | ss_cold, −40 °C, the pull-down |
| startup | Current that the released start-up draws from vgp (startup_hold_leak) | ≤ 1 nA | 0.0039 nA | ff_hot, 85 °C |

The runs were `signoff run signoff/megref_core.toml`, `signoff/distribution.toml` and
`signoff/startup.toml`, each with three workers. The distribution and start-up rows and their
benches are described under Layout.


### Planted faults

Each fault is a patch that the sign-off applies to a copy of the project. Its first lines say that
it is a deliberate test bug.

| Fault | Slip | Caught by | In run d491abc |
|---|---|---|---|
| `q7_unit_as_dummy` | one Q7 unit wired as a second dummy in both the schematic and the drawing, so the array is 1:6 and LVS still matches | model | 5.25 % at ff_hot (at most 2 %) |
| `source_unit_pasted` | the sixth unit of source 1 pasted with the drain net of source 0, in the schematic and the drawing alike, so LVS still matches | func_typical | 16.6 % at tt (at most 5 %) |
| `trim_reversed` | the decoder asserts sel[63 − trim] | logic_bench | 1,983 failures |
| `idle_hold_on_a` | the start-up's idle hold on node a instead of idle, in both the schematic and the drawing | pd_dc_current | 84.6 µA at ff_hot, 27 °C, 8 of 9 points over (at most 1 µA) |
| `pulldown_width_slip` | the bias copy under the start-up's vgp pull-down typed w=60 instead of w=6, and drawn with twenty 3 µm fingers instead of two | startup_peak | 4.18 at ss_cold, −40 °C, all 9 points over (at most 2) |
| `q7_emitter_open` (core's configuration) | one Q7 emitter left off e7 in the drawing only | LVS | mismatch |

The patches are in `tests/cases/faults/`. Each patch that touches a drawn block makes the same change
in its schematic and its drawing, so that LVS still matches and only the row can see the slip.

## Start-up

The start-up pulls vgp and vbpc down until Q1 carries 1/16 of branch A, and then lets go. A
comparator decides this from node a against the emitter of four sense pnp units (su), which a copy
of the core mirror feeds. Each pull-down is a switch on engage in series with a copy of the
start-up's 4.7 MΩ resistor bias, 24 bias units on vgp and 4 on vbpc, so its current spreads like the
resistor and not with gate drive. An inverter from compare drives engage, and two quarter-unit
copies of the bias keep the comparator's mirror load conducting while the input on node a is off, so
the pull-down stops soon after the crossing. In a transient deck made from the pd bench's deck at
ff_hot and −40 °C, code 63, schematic core, on commit a7133d0, the pull-down carried 2.5 µA while
engaged, stopped about 50 ns after the crossing and took 0.11 pC from vgp after release, against the
plan's estimate of 0.46 pC that would double the core current. In the sign-off run on
commit d491abc (core, distribution and start-up extracted) no output rose above 1.19 times its
settled value at start-up or 1.27 times at wake-up. The cause of the earlier overshoot, of up to 11 times, and the two attempts that
removed it are in `doc/notes/startup-overshoot.md`.

## Power-down

pd high powers megref down. One inverter in the start-up makes pdb, and each hold sits in the block
that owns its node, off in operation:

| Node or branch | In power-down | Device |
|---|---|---|
| vgp | pulled to vdd, so the core mirror and every copy are off | pMOS on pdb, start-up |
| start-up bias (4.7 MΩ branch) | cut at vdd, and the bias line clamped to vss | pMOS on pd, nMOS on pd, start-up |
| engage | held at vss, so the pull-downs never fight the vgp pull-up | nMOS on pd, start-up |
| compare | held at vdd, so the pMOS that drives engage is off | pMOS on pdb, start-up |
| idle | held at vss, so xdf stays off once node a has fallen | nMOS on pd, start-up |
| vbpc string | cut at vss, so vbpc rises and the pMOS cascodes are off | nMOS on pdb, distribution |
| vbnc string | cut at vdd, so vbnc falls and the nMOS cascodes are off | pMOS on pd, distribution |
| ref | clamped to vss | nMOS on pd, distribution |
| pg | clamped to vdd | pMOS on pdb, distribution |

The drawn core holds none of them. The decoder stays powered, so the trim code is kept. When pd
falls the start-up engages as it does on a supply ramp and lets go once Q1 carries its share of
branch A, so a pd pulse of any length ends in a working core. The idle hold is not in the plan's
table. Without it the supply current in power-down grows to tens of µA as idle charges (see
`doc/notes/startup-idle-hold.md`).

The pd bench runs two transients at codes 0 and 63. The first starts from the working point, raises
pd for 20 µs and lowers it again. The second starts from the operating point in power-down, the state
that a long power-down reaches, and lowers pd after 1 µs. That start is checked from its waveforms
(pd high, engage below 0.1 V, vgp within 0.1 V of vdd and every output below 0.1 µA until pd falls),
because a failed operating point can turn into a transient search without an error. Each settled
value is the mean of the last 2 µs, which end 26 µs and 30 µs after pd falls. The wake-up figures
are:

| Figure | Meaning |
|---|---|
| `wake_us`, `wake_state_pct` | wake-up time and settled error against the working point, worst of both starts |
| `wake_peak_ua` | largest output current after pd falls, first transient |
| `pulse_peak_ratio` | largest output current after pd falls over that output's settled value, first transient |
| `op_wake_us`, `op_state_pct`, `op_peak_ua`, `op_peak_ratio` | the same for the start from the operating point in power-down |
| `wake_peak_ratio` | the larger of `pulse_peak_ratio` and `op_peak_ratio` |
| `op_state_ok` | 1 when the second transient started in power-down, else 0 |

The startup bench prints `peak_ratio` the same way, the largest output current from the start of the
supply ramp over that output's final value.

The pd_leak bench takes the operating points in power-down with every output at 0.4 V and at
vdd − 0.4 V, and the off vgp pull-up's leakage in operation. The pd_modes bench gives a 200 ns and a
2 µs pd pulse and holds pd high through the supply ramp until 20 µs, at code 0. `make pd-toggle`
toggles pd at 10 kHz for five cycles at ss_cold and −40 °C, outside CI (`doc/notes/review-runs.md`).

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |
| trim0 to trim5 | input | CMOS levels from vdd; code 0 gives the lowest current, 63 the highest |
| pd | input | CMOS levels from vdd; high powers the macro down, and it must be driven |
| isrc0, isrc1 | output | 10 µA sourced, compliance 0.4 V to vdd − 0.4 V |
| isnk0, isnk1 | output | 10 µA sunk, same compliance |

## Getting started

You need the tools of this machine image: ngspice, OpenVAF, Yosys, Magic, Netgen, KLayout, Icarus Verilog,
OpenROAD with its stock flow under `$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT`, Python 3 with the
packages in `requirements.txt` (gdstk draws the core and the start-up), and `signoff`, the
sign-off command that this project needs.
The datasheet's plots also need matplotlib, which is listed
apart in `doc/requirements.txt` because CI does not make them.
Only a `signoff run` that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure
left is on the pending list.

Run the sign-off (it builds everything first):

    make signoff

Run the tests:

    make test

`.ci/run` does both on a clean clone, and prints `signoff/pending`.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block; `trim_network.spice` is generated by `tools/gen_trim_network.py` |
| `rtl/` | `trim_decode.sv`, synthesised by `tools/synth_decode.sh` to the kit's standard cells |
| `layout/` | `megref_core.py`, `distribution.py` and `startup.py`, the gdstk scripts that draw the core, the distribution and the start-up, and `plot.py`, which pictures them |
| `benches/` | ngspice testbenches, the core's loop bench and the command benches (accuracy, tc, model, logic, flow); `benches/logic/` holds the decoder's testbench and the trim network's current model |
| `flow/` | the decoder's configuration and constraints for the stock OpenROAD flow |
| `megref/` | the production trim procedure and the model's parameter fit |
| `model/` | `megref.va`, the Verilog-A model, compiled by `make model` with OpenVAF |
| `tools/` | gm/ID tables, generators and the trim-parameter fit |
| `signoff/` | the four sign-off configurations (`megref.toml` for the macro, and `megref_core.toml`, `distribution.toml` and `startup.toml` for the drawn blocks), their limits (those of the macro and the core locked) and the pending list |
| `doc/` | the datasheet and its plots, the design review table and design notes |

## Layout

![megref_core layout](doc/megref_core_layout.png)

The core (megref_core: the pnp array, the OTA, the core mirror, the compensation MIM and its zero
resistor) is drawn by `layout/megref_core.py` in 90 µm by 63 µm. The pnp array uses the kit's own
3.4 µm pnp cell 3 × 3, with Q1 at the centre, the seven Q7 units around it and a dummy in the ninth
site, inside a ring of substrate ties. The OTA's input pair is common-centroid (ABBA), its load and
the core mirror's units are interdigitated with a dummy at each end, and the cascodes sit in a row of
their own.

The macro's sign-off simulates this core as extracted by Magic with capacitance. Wiring resistance is
bounded by hand in `doc/notes/core-wiring-resistance.md` at under 0.01 % of the output for the emitter
and R1 routes.

![distribution layout](doc/distribution_layout.png)

The distribution is drawn by `layout/distribution.py` in 146 µm by 127 µm. Its nMOS mirror units (xnr,
both sinks and the copy) form one array of three rows and its pMOS units (the reference and both
sources) another of two rows, placed so that every output's units share the centroid of its
reference. Every unit is two fingers, and every row ends in a dummy finger. Because one xnr unit
faces three groups of five, five sites inside the nMOS array are dummies too. The patterns are
written at the top of the script, which prints each group's centroid as it runs. The cascodes, the
self-cascode biases and the power-down devices sit in one row beside each array, and each cascode is
drawn with its gates along the row so that its fingers stay 25 µm wide (see
`doc/notes/distribution-layout-cascodes.md`). The two bias strings lie between the rows as 32 bars of
res_high_po, each 129.25 µm long, and the schematic lists them bar by bar (see
`doc/notes/distribution-resistor-bars.md`). ref, vbpc, pd and pdb leave on the west edge and the four
outputs on the east edge, all on metal 2.

The drawn distribution's own sign-off runs the distribution bench on the extracted block alone. An
ideal 2 µA source feeds ref, and each output is held at 0.4 V and at vdd − 0.4 V in turn. Its result
is in the Results section.

![startup layout](doc/startup_layout.png)

The start-up is drawn by `layout/startup.py` in 108 µm by 63 µm, to sit east of the core. Its four
sense pnps, the kit's 3.4 µm cell, stand in a column on the west edge inside a ring of substrate
ties. The nMOS devices form one row over the vss rail and the pMOS devices one row under the vdd
rail, in the order of the pattern at the top of the script. Every other terminal runs to a met2
track in the channel between the rows, on met1 from the nMOS row and on met3 from the pMOS row. The
comparator's pair (xm1, xm2) is common-centroid (ABBA), and its load (xm3, xm4) is ABBA with a dummy
at each end. Each pull-down, keep-alive copy and hold is placed beside the device that drives or
senses the node it holds, the bias units at the resistor's end. The 4.7 MΩ resistor is folded above
the rows as 48 res_high_po segments (w = 0.35 µm, l = 99.05 µm) in series, joined by li at their
heads. Each segment brings a head of its own, about 960 Ω in the kit's model with the length that
the model adds, so the total length is 4,754 µm instead of 4,800 µm and the string keeps 4.78 MΩ at
tt and 27 °C. The schematic holds the same 48 segments. a, su, vgp, vbpc and pd leave on met2 at the
west edge, pdb on met2 at the east edge toward the distribution, and vdd and vss on their met1
rails. `make layout` writes `build/gds/startup.gds` beside the core's.

The drawn start-up's own sign-off (results in the Results section) runs the startup_block bench,
which simulates the extracted start-up alone. A 0.64 µA source feeds su as the
core's sense copy does at release, a source holds node a 30 mV below or above su, and vgp and vbpc
are held at vdd − 0.65 V and vdd − 0.8 V. The margin is the worst of its three currents, each over
its bound, here from the start-up's run on commit d491abc:

| Figure | Bound | Worst |
|---|---|---|
| vgp pull-down, node a below su (`pulldown_ua`) | ≥ 0.91 µA, C·dV/dt of vgp's 4.6 pF on the 1.98 V, 10 µs ramp | 1.56 µA (ss_cold, −40 °C) |
| current from vgp, node a above su (`released_na`) | ≤ 4 nA | 0.0039 nA (ff_hot, 85 °C) |
| vgp pull-up with pd high, vgp at vdd − 0.4 V (`pullup_ua`) | ≥ 4 µA | 11.1 µA (ss_cold, −40 °C) |

The pull-up's bound charges vgp over the whole 1.98 V within the 5 µs entry time (1.8 µA) while the
OTA, whose tail is one mirror unit (1.4 µA at code 63, tt and 27 °C), still sinks from it. The bench also prints
the vbpc pull-down (0.18 to 0.49 µA).

## Trim

The trim procedure reads isrc0 at code 32, predicts every code's current, and returns the code nearest
10 µA:

    python3 -m megref.trim 9.87e-6

It predicts with the VEB shift of VT·ln(r) when Q1's current scales by r, and with the connect switch in
series with R2b. Its parameters (`megref/trim_params.json`) are fitted by `make trim-params` to 64-code
simulations at 27 °C and 1.8 V, which also writes the tables in `tests/cases/`. A reading that is
missing, not a number, not positive, or outside the trim range is refused with an error.

## Model

`model/megref.va` models the whole macro in Verilog-A, with the ports of the `megref` subcircuit.
`make model` compiles it with OpenVAF to `build/model/megref.osdi`. ngspice loads that file with
`osdi build/model/megref.osdi` in `.spiceinit`, and an instance is an N card:

    nmegref vdd vss trim0 trim1 trim2 trim3 trim4 trim5 pd isrc0 isrc1 isnk0 isnk1 megref_model

The model follows the core's equations. The trim and pd pins are read against vdd/2 through a smooth step,
and code k leaves 74 + 63 − k units in R1 below the sense tap and in each R2. The OTA holds the tap at
node a plus its offset Vos, so R1 carries

    I_PTAT = (n·VT·ln 7 + Vos) / R1

where n is the ideality of the unit pnp's own VEB. Each branch carries I_PTAT + VEB(T, I_PTAT) / R2,
where R2 includes its switches. The ratio 7 is the design's and is never fitted, so a fault in the pnp
array moves the transistors and not the model. The reference copy is branch B's current times the core
mirror's ratio, and each output is the reference copy times its distribution ratio, with a linear
conductance over the compliance range. The supply current, outputs excluded, is quadratic in the
branch current plus an idle part.

| Parameters | Fitted from |
|---|---|
| `veb_ref`, `veb_gap`, `veb_xti`, `veb_ideality` in VEB = v0·τ + vg·(1 − τ) − xti·VT·ln τ + n·VT·ln(I / 1 µA), τ = T / 300.15 K | the kit's 3.4 µm pnp fed at 50 nA to 3 µA |
| `r1_unit`, `r2_unit`, each with `tc1` and `tc2` about 27 °C | one res_high_po unit of each size that `tools/gen_trim_network.py` gives |
| `switch_r` and its TCs | R2a of `trim_network` at code 32, less its 105 units |
| `offset`, `mirror`, `src0` to `snk1`, each with TCs and a slope against current | `megref_core` with its OTA loop opened at vgp, loaded by the start-up and the distribution, at 1 to 4 µA |
| `src0_gout` to `snk1_gout` | the same chain with every output from 0.4 to 1.4 V |
| `supply_gain`, `supply_bend`, `supply_idle` | the supply currents of that chain and of `trim_network`, less the sourced outputs |

Every block run sweeps −40 to 85 °C at 1.8 V. The defaults in `megref.va` are the typical corner's fit
and do not track ss_cold or ff_hot. No card for another corner ships with the model: simulate every
other corner with the card that the model bench fits and writes for it (`model_params.spice` in its
run folder). The model figures below are each for its own corner's card.
The model is static: it has no capacitance, noise or mismatch, no supply dependence above 1.2 V other
than each output's headroom, and no start-up, since every current follows vdd through a smooth step
at 1.2 V. The pd pin is a static gate on every output and on the supply current. With pd high they
fall to zero at once, and with pd low the gate has no effect. The model has no wake-up time, so take
the wake-up from the datasheet, which gives it from the transistors.

The model bench fits the parameters at the corner that it runs at, trims the transistor circuit as
production does, and compares the model with it from −40 to 85 °C at 1.8 V with the outputs at 0.9 V,
and at −40, 27 and 85 °C with the outputs at 0.4 V and vdd − 0.4 V. It writes the fit to
`model_params.json` and `model_params.spice` and both currents to `sweep.csv` in its run folder. Its
figures in the sign-off run on commit d491abc, model against the transistor circuit with the core,
distribution and start-up extracted, are:

| Corner | Code | Worst output, −40 to 85 °C (err_max_pct) | Outputs at 0.4 V and vdd − 0.4 V (err_compliance_pct) | Supply current less the sourced outputs (quiescent_err_pct) |
|---|---|---|---|---|
| tt | 32 | 0.10 % | 0.11 % | 0.18 % |
| ss_cold | 43 | 0.05 % | 0.07 % | 0.23 % |
| ff_hot | 16 | 0.13 % | 0.14 % | 0.15 % |

## Trim decoder

`rtl/trim_decode.sv` asserts exactly one of sel0 to sel63, the one whose index is the trim code.
`make decode` synthesises it to the kit's standard cells for the macro's netlist.

The logic bench (`make logic`) simulates the RTL in Icarus with a real-valued model of the trim
network, in which code k leaves 74 + 63 − k resistor units in R1 and in each R2. The testbench
(`benches/logic/`) first sets every trim input unknown, drives each code and counts the outputs that
are still unknown or floating. It then sweeps the codes upwards, where the modelled current must rise
at every step, and applies every single-bit change and every full-word change from every code. After
each change it checks that only the right select is asserted and that the current is that code's.

The flow bench (`make flow`) takes the decoder through the stock OpenROAD flow for sky130hd with
`flow/config.mk`, on two cores (77 s in the sign-off run on commit d491abc). Its work folders go under `build/flow`, or under the
run folder when signoff runs it. The flow times and repairs both corners in one session:

| Constraint | Value |
|---|---|
| Virtual clock | 100 ns |
| Input delay | 40 ns late, 0 early |
| Output delay | 40 ns late, 0 early |
| Load on each select | 30 fF |
| Derate | 1.05 late, 0.95 early |
| Hold margin for repair | 0.1 ns |
| Slow corner | ss, −40 °C, 1.60 V |
| Fast corner | ff, 100 °C, 1.95 V |

The trim word is written once by the radio's control logic and then held, and the core needs
microseconds to follow a new code, so a 10 MHz register clock is a safe bound on how fast the word
can change. The bench prints the detailed router's last DRC count plus the antenna nets found after
it, and the worst setup and hold slack over both corners. The slack is read from
`6_corner_slack.rpt`, which `flow/corner_slack.tcl` writes at the end of the flow's final report
step. A missing or unreadable report fails the bench. Don't run the flow's own `make lvs`, which fails
as installed.

The planted fault `trim_reversed` makes the decoder assert sel[63 − trim], so that the current falls
as the code rises. The logic bench catches it.

## Runs outside CI

| Target | What it runs |
|---|---|
| `make gmid` | gm/ID tables of the four MOS types used, at −40, 27 and 85 °C (also part of `make`) |
| `make trim-params` | the 64-code tables and the trim procedure's fit |
| `make startup-samples` | the startup bench at ss_cold with 30 mismatch samples, codes 0 and 63 |
| `make startup-variants` | start-up at ss_cold from a 1 ms ramp and through a 2 µs dip to 0.5 V |
| `make tc-codes` | the tc bench at tt with the code forced to 8, 32 and 49 |
| `make switch-op` | connect-switch resistance and the R2a/R2b current balance at ss_cold, codes 0, 32 and 63 |
| `make iq-hot` | the released start-up's current into vgp at ff, 85 °C |
| `make pd-toggle` | pd toggled at 10 kHz for five cycles at ss_cold, −40 °C, codes 0 and 63 |
| `make crossings` | each block's shortest bench at the crossings of the corners (slow and cold, fast and hot at 1.62 V, passives against transistors) |
| `make logic` | the decoder's Icarus bench, as the sign-off runs it (also `signoff sim signoff/megref.toml logic`) |
| `make flow` | the decoder through the stock OpenROAD flow, as the sign-off runs it (also `signoff sim signoff/megref.toml flow`) |
| `make layout-plot` | the layout pictures `doc/megref_core_layout.png`, `doc/distribution_layout.png` and `doc/startup_layout.png`, with KLayout's Python (`$PYTHON_EXE`) |
| `make datasheet-plots COMMIT=...` | the datasheet's plots and characteristics table from the sign-off runs under `build/signoff/` of that commit |

Their latest results are recorded in `doc/notes/review-runs.md` and `doc/notes/crossings.md`. Runs
through a local model header simulate the core from its schematic, and runs through `signoff sim`
simulate it extracted, as the sign-off does.
