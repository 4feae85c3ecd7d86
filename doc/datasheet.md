# Megref datasheet

Megref is a trimmed bias-current macro for SKY130. It gives you four 10 µA currents, two sourced
(isrc0, isrc1) and two sunk (isnk0, isnk1), for the bias mirrors of an LNA, a mixer and a filter. A
Banba-style delta-VBE core makes one current that is nearly flat over temperature, a 6-bit trim on
pins scales the core's resistors, and cascoded mirrors copy the result to the outputs. The current
is set once in production from one reading of isrc0.

## Using megref

### Supply

Megref runs from one supply of 1.62 to 1.98 V over −40 to 85 °C. With pd low it starts by itself
when the supply comes up. Its own start-up circuit holds the core until the core's working state is
reached and then lets go, so you need no reset or power-good signal. Its quiescent current,
which excludes the two sourced outputs, is given in the characteristics.

### Trim in production

Every part is trimmed once, at 27 °C and 1.8 V:

1. Set the trim pins to code 32 (trim5 high, trim0 to trim4 low).
2. Measure isrc0 with the pin held at 0.9 V, for example by a source-measure unit.
3. Give the reading in amperes to the trim procedure, which prints the code to program:

       python3 -m megref.trim 9.87e-6

4. Program that code into whatever drives the trim pins in your design (fuses or a register).

The procedure predicts every code's current from the one reading and picks the code nearest
10 µA. It counts the shift of the core's VEB with current, because a plain 1/R scaling errs by up
to 0.45 %, a hand estimate from the design review (DR9 in `doc/design_review.rst`). The procedure's
own prediction spans −23.8 % to +42.9 % of the reading across the codes, so a reading from about 7.0
to 13.1 µA can be trimmed (computed from `megref/trim_params.json`, no simulation). Outside that range, or when the
reading is not a positive number, the procedure prints an error and exits with status 2, and the
part should be rejected.

### Outputs and loading

Each output is a cascoded mirror. It holds its current within the characteristics below while its
pin stays between 0.4 V and vdd − 0.4 V, which is the outputs' compliance range. Outside that range
the output's current falls off, as the compliance plot shows. Sourced outputs are meant to feed an
nMOS mirror input and sunk outputs a pMOS mirror input. The testbenches load each source with an
nMOS diode (nfet_01v8, w = 4 µm, l = 1 µm) and 1 pF, and each sink with a pMOS diode (pfet_01v8,
w = 8 µm, l = 1 µm) and 1 pF on a supply of its own. The accuracy, temperature-coefficient and compliance
figures hold the outputs at set voltages instead.

### Power-down

Drive pd high to power megref down and low to run it. The pin takes CMOS levels from vdd and has no
pull-up or pull-down, so it must be driven, and a floating pd is outside this datasheet. In
power-down the core mirror, the start-up's bias and both cascode biases are cut, ref is clamped to
vss and the sources' gate line to vdd, so every output stops within the entry time. The decoder
stays powered, so keep the trim pins at their programmed code. The code needs no reload on
wake-up.

When pd falls, megref starts exactly as it does on a supply ramp. The start-up engages, lets go
once the core has reached its working state, and the outputs settle within the wake-up time to the
same values as before power-down. You need no sequence on entry or on wake-up. A pd pulse of any
length, even one too short to empty the core, ends in a working core. The outputs overshoot while
the start-up pulls the core up, as they do on a supply ramp, so a mirror fed by megref sees the peak
currents in the table below at every wake-up.

The power-down current, the entry and wake-up times and the output current in power-down are
given in the characteristics. They are read with the outputs loaded as in normal operation and, for
the output current, with each output held at 0.4 V and at vdd − 0.4 V.

### Trim pins

Code 0 gives the lowest current and code 63 the highest, and every step raises the current. The pins have no
pull-up or pull-down, so each one must be driven or tied. Their decoder is combinational logic
from the kit's standard cells, so a new code acts as soon as the pins change. The characteristics
assume a static code.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |
| trim0 to trim5 | input | trim code in CMOS levels from vdd, trim0 the least significant bit |
| pd | input | power-down when high, CMOS levels from vdd; must be driven |
| isrc0, isrc1 | output | 10 µA sourced, compliance 0.4 V to vdd − 0.4 V |
| isnk0, isnk1 | output | 10 µA sunk, compliance 0.4 V to vdd − 0.4 V |

## Electrical characteristics

Each row below is a row of the specification, judged by the sign-off, or one of the project's own
rows that you may need. The figures are simulated at three corners:

| Corner | Transistors | Resistors and capacitors | Supply | Temperature |
|---|---|---|---|---|
| tt | typical | typical | 1.8 V | 27 °C |
| ss_cold | slow | high | 1.62 V | −40 °C |
| ff_hot | fast | low | 1.98 V | 85 °C |

Rows that list temperatures also run at −40, 27 and 85 °C within each corner. Min and max are over
every corner, temperature, trim code and mismatch sample that the row runs. Typ is the figure at
tt, 27 °C, 1.8 V and code 32, or the mean over the samples at tt where the row runs mismatch
samples. The errors are magnitudes against 10 µA, so min is the best case's worst output.

The source column tells whether a figure comes from the macro with its drawn blocks extracted
(capacitance only) and every other block from its schematic ("extracted core, distribution and
start-up", with the trim network and the decoder from their schematics), from the schematic alone,
or from the Verilog-A model. The run column names the sign-off run that made it. The model row is for
each corner's own card, which the model bench fits from that corner's block runs and writes to
`model_params.spice` in its run folder. The defaults in `megref.va` are the typical corner's fit and
do not track ss_cold or ff_hot, so simulate every other corner with the card that the model bench
writes for it.

<!-- BEGIN characteristics: written by tools/plot_datasheet.py; edit the script, not this block -->
| Characteristic | Limit | Min | Typ | Max | Unit | Source | Run |
|---|---|---|---|---|---|---|---|
| Output at code 32, 27 °C, 1.8 V, error against 10 µA (func_typical) | ≤ 5 | 0.03891 | 0.03891 | 0.03891 | % | extracted core, distribution and start-up | A |
| Output after trim at each corner's own temperature and supply, error against 10 µA (func_corners) | ≤ 5 | 0.1467 | 0.1467 | 1.265 | % | extracted core, distribution and start-up | A |
| Output after trim over −40 to 85 °C, 1.62 to 1.98 V and 0.4 V to vdd − 0.4 V, 30 mismatch samples a corner, error against 10 µA (accuracy) | ≤ 5 | 0.6 | 1.445 | 3.007 | % | extracted core, distribution and start-up | A |
| Smallest trim step (trim_step_min) | ≥ 0.4 | 0.7459 | 0.7485 | 0.75 | % | extracted core, distribution and start-up | A |
| Largest trim step (trim_step_max) | ≤ 1.6 | 1.385 | 1.387 | 1.391 | % | extracted core, distribution and start-up | A |
| Trim range above code 32 (trim_range_up) | ≥ 15 | 42.95 | 43.01 | 43.01 | % | extracted core, distribution and start-up | A |
| Trim range below code 32 (trim_range_down) | ≥ 15 | 23.68 | 23.74 | 23.77 | % | extracted core, distribution and start-up | A |
| Temperature coefficient after trim, box method, −40 to 85 °C (tc) | ≤ 300 | 42.32 | 42.32 | 42.32 | ppm/°C | extracted core, distribution and start-up | A |
| Temperature coefficient after trim, stretch goal (tc_stretch) | ≤ 150 (stretch) | 42.32 | 42.32 | 42.32 | ppm/°C | extracted core, distribution and start-up | A |
| Line sensitivity, 1.62 to 1.98 V (line) | ≤ 2 | 0.03577 | 0.06777 | 0.3765 | %/V | extracted core, distribution and start-up | A |
| Output-to-output mismatch σ after trim, 30 samples a corner (match) | σ ≤ 1 | 0.4279 | 0.4309 | 0.4339 | % | extracted core, distribution and start-up | A |
| Start-up to within 1 % after a 10 µs supply ramp, codes 0 and 63 (startup) | ≤ 20 | 11.05 | 11.47 | 12.37 | µs | extracted core, distribution and start-up | A |
| OTA loop phase margin, codes 0, 32 and 63 (loop_pm) | ≥ 45 | 61.84 | 68.55 | 73.76 | ° | extracted core, distribution and start-up | A |
| Quiescent current, outputs excluded (quiescent) | ≤ 60 | 20.29 | 20.29 | 20.29 | µA | extracted core, distribution and start-up | A |
| Verilog-A model against transistors, −40 to 85 °C (model) | ≤ 2 | 0.0549 | 0.0988 | 0.1274 | % | model against transistors (extracted core, distribution and start-up) | A |
| Decoder self-checking bench, failures over every code (logic_bench) | ≤ 0 | 0 | 0 | 0 |  | RTL in Icarus | A |
| Decoder outputs unknown after reset (logic_reset) | ≤ 0 | 0 | 0 | 0 |  | RTL in Icarus | A |
| Decoder routing and DRC violations (flow_violations) | ≤ 0 | 0 | 0 | 0 |  | routed layout | A |
| Decoder worst setup slack, slow and fast corners, 5 % derate (flow_setup) | ≥ 0 | 13.84 | 13.84 | 13.84 | ns | routed layout | A |
| Decoder worst hold slack, slow and fast corners, 5 % derate (flow_hold) | ≥ 0 | 0.493 | 0.493 | 0.493 | ns | routed layout | A |
| Phase margin of the drawn core alone, codes 0, 32 and 63 (core_pm) | ≥ 45 | 61.75 | 70.29 | 79.13 | ° | extracted core | B |
| Each output against five times an ideal 2 µA reference, outputs at 0.4 V and vdd − 0.4 V, drawn distribution alone (distribution_ratio) | ≤ 1 | 0.09347 | 0.1634 | 0.3618 | % | extracted distribution | C |
| Worst margin of the drawn start-up alone: pull-down engaged, current once released, pull-up in power-down, each over its bound (startup_block) | ≥ 1 | 1.714 | 2.251 | 2.826 |  | extracted start-up | D |
| Current that the released start-up draws from vgp, off pull-up and pull-down together, drawn start-up alone (startup_hold_leak) | ≤ 1 | 0.0003202 | 0.0005868 | 0.003925 | nA | extracted start-up | D |
| Final output after the supply ramp against the working operating point (startup_state) | ≤ 1 | 9.5·10⁻⁶ | 9.5·10⁻⁶ | 3.2·10⁻⁵ | % | extracted core, distribution and start-up | A |
| Largest output during start-up from a 10 µs supply ramp, against its settled value, codes 0 and 63 (startup_peak) | ≤ 2 | 1.067 | 1.108 | 1.189 | ratio | extracted core, distribution and start-up | A |
| Start-up release margin, node a above the sense pnp (startup_margin) | ≥ 20 | 32.82 | 50.01 | 65.26 | mV | extracted core, distribution and start-up | A |
| Output change over 0.4 V to vdd − 0.4 V from its mid-rail value, code 32 (compliance) | ≤ 0.2 | 0.09396 | 0.09396 | 0.1906 | % | extracted core, distribution and start-up | A |
| Supply current in power-down, codes 0 and 63, mean over 15 to 20 µs after pd rises (pd_current) | ≤ 1 | 0.001461 | 0.001834 | 0.02338 | µA | extracted core, distribution and start-up | A |
| Supply current in power-down at tt and 27 °C, codes 0 and 63 (pd_current_typical) | ≤ 0.1 | 0.001834 | 0.001834 | 0.001834 | µA | extracted core, distribution and start-up | A |
| Output current in power-down, outputs at 0.4 V and vdd − 0.4 V (pd_output) | ≤ 0.1 | 4.2·10⁻⁶ | 5.1·10⁻⁶ | 8.6·10⁻⁵ | µA | extracted core, distribution and start-up | A |
| Supply current in power-down once every node has settled, outputs at 0.4 V and vdd − 0.4 V (pd_dc_current) | ≤ 1 | 0.000547 | 0.0008413 | 0.02199 | µA | extracted core, distribution and start-up | A |
| Power-down entry, pd rising until every output is below 0.1 µA (pd_entry) | ≤ 5 | 0.2289 | 0.3134 | 0.4371 | µs | extracted core, distribution and start-up | A |
| Wake-up, pd falling after 20 µs of power-down until every output is within 1 % of its settled value (wake) | ≤ 20 | 3.619 | 4.81 | 6.579 | µs | extracted core, distribution and start-up | A |
| Settled output after wake-up against the working operating point (wake_state) | ≤ 1 | 9.5·10⁻⁶ | 9.5·10⁻⁶ | 3.2·10⁻⁵ | % | extracted core, distribution and start-up | A |
| Largest output during wake-up, after 20 µs of power-down and from the operating point in power-down, against its settled value, codes 0 and 63 (wake_peak) | ≤ 2 | 1.077 | 1.118 | 1.272 | ratio | extracted core, distribution and start-up | A |
| the wake from the operating point in power-down starts there: pd is high, engage is below 0.1 V, vgp is within 0.1 V of VDD and every output carries less than 0.1 uA until pd falls, codes 0 and 63 (wake_op_start) | ≥ 1 | 1 | 1 | 1 |  | extracted core, distribution and start-up | A |
| Wake-up after a 200 ns or 2 µs pd pulse, or with pd held high through the supply ramp, code 0 (pd_modes_t99) | ≤ 20 | 3.712 | 5.069 | 6.564 | µs | extracted core, distribution and start-up | A |
| Worst output's change over 10 µA for a 1 kHz signal on vdd, at code 32 (line_1khz) | ≤ 2 | 0.2594 | 0.302 | 1.879 | %/V | extracted core, distribution and start-up | A |

Run A: signoff run signoff/megref.toml on commit d491abc (`build/runs/megref`).
Run B: signoff run signoff/megref_core.toml on commit d491abc (`build/runs/megref_core`).
Run C: signoff run signoff/distribution.toml on commit d491abc (`build/runs/distribution`).
Run D: signoff run signoff/startup.toml on commit d491abc (`build/runs/startup`).
<!-- END characteristics -->

### Peak output currents

The outputs rise a little above their settled values while the core comes up, on a supply ramp and
on every wake-up. The start-up's pull-down is a copy of its resistor bias and stops soon after the
core reaches its working state, so no output exceeds 1.4 times its settled value in run A. The table gives the largest current of any output over codes 0 and 63 in three cases, each in µA
and as a ratio to that output's settled value:

| Case | Bench | Start |
|---|---|---|
| Start-up | startup | the 10 µs supply ramp |
| Wake after 20 µs in power-down | pd | pd falling after 20 µs high, from the working point |
| Wake from the power-down operating point | pd | pd falling with every node at its operating point in power-down, the state that a long power-down reaches |

The largest current and the largest ratio can come from different outputs or codes. Size the mirror
that megref feeds, and anything that its current sets, for the largest of the three peaks. Each
figure in the table comes from the sign-off run named in its run column.

The highest current is during wake-up at ff_hot and −40 °C, about 20.4 µA at code 63 against a settled
16.4 µA (run A, extracted core, distribution and start-up), and the highest ratio, 1.27, is during
wake-up from the power-down operating point at ss_cold and −40 °C (Figures 4 and 6).

<!-- BEGIN peaks: written by tools/plot_datasheet.py; edit the script, not this block -->
| Corner | Temperature (°C) | Start-up (µA) | Start-up ratio | Wake after 20 µs in power-down (µA) | Ratio | Wake from the power-down operating point (µA) | Ratio | Source | Run |
|---|---|---|---|---|---|---|---|---|---|
| tt | −40 | 16.45 | 1.157 | 17.37 | 1.221 | 17.91 | 1.26 | extracted core, distribution and start-up | A |
| tt | 27 | 15.83 | 1.108 | 15.48 | 1.083 | 15.98 | 1.118 | extracted core, distribution and start-up | A |
| tt | 85 | 15.56 | 1.094 | 14.98 | 1.055 | 15.27 | 1.077 | extracted core, distribution and start-up | A |
| ss_cold | −40 | 15.06 | 1.189 | 15.72 | 1.241 | 16.07 | 1.272 | extracted core, distribution and start-up | A |
| ss_cold | 27 | 14.03 | 1.102 | 14.03 | 1.102 | 14.46 | 1.136 | extracted core, distribution and start-up | A |
| ss_cold | 85 | 13.5 | 1.067 | 13.34 | 1.054 | 13.66 | 1.08 | extracted core, distribution and start-up | A |
| ff_hot | −40 | 18.79 | 1.146 | 19.76 | 1.206 | 20.39 | 1.244 | extracted core, distribution and start-up | A |
| ff_hot | 27 | 18.79 | 1.138 | 18 | 1.091 | 18.49 | 1.126 | extracted core, distribution and start-up | A |
| ff_hot | 85 | 18.41 | 1.119 | 17.47 | 1.074 | 17.68 | 1.093 | extracted core, distribution and start-up | A |

Run A: signoff run signoff/megref.toml on commit d491abc (`build/runs/megref`).
<!-- END peaks -->

### Noise and supply rejection

The outputs' current noise at code 32 is set by the core and the distribution's nMOS reference. Below
1 kHz the flicker noise of the pnp array leads (Q1 alone gives about 39 % of the noise power at
10 Hz), and at 100 kHz the channel noise of the OTA input pair and of the nMOS reference. The table
gives the noise density of isrc0 and isnk0 and the noise integrated from 10 Hz to 1 MHz as an rms
share of 10 µA, each corner at its own temperature, with the outputs loaded as in every bench. The
kit's res_high_po model has thermal noise and no flicker noise, so the resistors' flicker noise is
missing from these figures.

Supply rejection is the relative change of an output over the relative change of vdd, given as
−20 log10 of that ratio, so a larger figure rejects more. The table gives the worst of the four
outputs. It falls by 20 dB a decade from about 1 kHz. It is below 0 dB from about 300 kHz to 1.5 MHz
and again from a few megahertz upward (Figure 8, which ends at 10 MHz, the end of the psrr bench's
sweep; at ss_cold the second band starts at about 6 MHz, inside it), so a ripple there moves the
outputs by a larger share than it moves vdd. Filter vdd for megref if the radio's supply carries ripple
above about 300 kHz.

The row line_1khz gives the worst output's change over 10 µA for a 1 kHz signal on vdd at code 32
alone, so at ss_cold it reads an untrimmed part, whose outputs carry less than 10 µA. At a trimmed
part's code the change at 1 kHz and below exceeds 2 %/V at ss_cold near 1.62 V, in the sourced
outputs, while the change over the whole supply range stays within the line row. The specification
sets no noise or rejection limit, so no other figure here gates the sign-off.

<!-- BEGIN noise: written by tools/plot_datasheet.py; edit the script, not this block -->
| Corner | isrc0 at 10 Hz (pA/√Hz) | 1 kHz | 100 kHz | rms, 10 Hz to 1 MHz (%) | isnk0 at 10 Hz (pA/√Hz) | 1 kHz | 100 kHz | rms, 10 Hz to 1 MHz (%) | Rejection at 1 kHz (dB) | 100 kHz (dB) | 1 MHz (dB) | Source | Run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 °C | 218.4 | 26.92 | 11.4 | 0.08615 | 216.8 | 26.72 | 11.26 | 0.08752 | 45.29 | 7.94 | −3.333 | extracted core, distribution and start-up | A |
| ss_cold, 1.62 V, −40 °C | 207.4 | 25.31 | 9.508 | 0.07405 | 206.4 | 25.2 | 9.383 | 0.07539 | 29.26 | 9.655 | −4.43 | extracted core, distribution and start-up | A |
| ff_hot, 1.98 V, 85 °C | 239 | 29.57 | 13.54 | 0.1005 | 237.2 | 29.35 | 13.4 | 0.102 | 47.01 | 7.375 | −2.508 | extracted core, distribution and start-up | A |

Run A: signoff run signoff/megref.toml on commit d491abc (`build/runs/megref`).
<!-- END noise -->

## Not characterised

The following are not characterised, and no figure above covers them:

- Flicker noise of the resistors. The kit's res_high_po model has none, so the noise figures below
  1 kHz leave out the trim network's and the bias strings' share.
- Changing the trim code while the outputs are in use.

## Plots

<!-- BEGIN figures: written by tools/plot_datasheet.py; edit the script, not this block -->
![Output against temperature](datasheet_temperature.png)

*Figure 1. Trimmed output against temperature at the three corners, transistors (solid) and the Verilog-A model (dashed), every output. From the model bench in run A, model against transistors (extracted core, distribution and start-up).*

![Output against trim code](datasheet_trim.png)

*Figure 2. Output against trim code at the three corners, every output, 27 °C at tt, −40 °C at ss_cold and 85 °C at ff_hot. From the trim bench in run A, extracted core, distribution and start-up.*

![Output against output voltage](datasheet_compliance.png)

*Figure 3. Change of each output with its own voltage at code 32, against its value at vdd/2. The compliance range runs from 0.4 V to the corner's vdd − 0.4 V (thin lines). From the compliance bench in run A, extracted core, distribution and start-up.*

![Start-up](datasheet_startup.png)

*Figure 4. Start-up from a 10 µs supply ramp at codes 0 (solid) and 63 (dashed), every output, each corner at its own temperature. The line at 20 µs is the specification's limit. From the startup bench in run A, extracted core, distribution and start-up.*

![Loop gain and phase](datasheet_loop.png)

*Figure 5. Gain and phase of the OTA loop, broken at the OTA output, at codes 0, 32 and 63, each corner at its own temperature. The line at −135° marks the specification's 45° phase margin. From the loop bench in run A, extracted core, distribution and start-up.*

![Wake-up](datasheet_wake.png)

*Figure 6. Wake-up at codes 0 (solid) and 63 (dashed), every output, each corner at its own temperature, after 20 µs in power-down (middle) and from the operating point in power-down (bottom). pd is solid for the first and dotted for the second. The line at 20 µs is the wake row's limit. From the pd bench in run A, extracted core, distribution and start-up.*

![Output current noise](datasheet_noise.png)

*Figure 7. Current noise density of isrc0 (solid) and isnk0 (dotted) at code 32, each corner at its own temperature. The kit's res_high_po model has thermal noise and no flicker noise, so the trim resistors' flicker noise is missing. From the noise bench in run A, extracted core, distribution and start-up.*

![Supply rejection](datasheet_psrr.png)

*Figure 8. Rejection of a signal on vdd by the worst output at code 32, with the loads' supply quiet, each corner at its own temperature. Rejection is −20 log10 of the relative output change over the relative supply change, so larger is better. Below the line at 0 dB the output changes by a larger share than the supply. From the psrr bench in run A, extracted core, distribution and start-up.*

Run A: signoff run signoff/megref.toml on commit d491abc (`build/runs/megref`).
<!-- END figures -->

![Layout of megref_core](megref_core_layout.png)

*The drawn core (megref_core) in 90 µm by 63 µm: the pnp array 3 × 3 with Q1 at the centre, the OTA
and the core mirror.*

![Layout of distribution](distribution_layout.png)

*The drawn distribution in 146 µm by 127 µm: the nMOS and pMOS mirror units in common-centroid rows
with dummies at the row ends, their cascodes in rows of their own, and the two bias strings folded
between the rows.*

![Layout of startup](startup_layout.png)

*The drawn start-up in 108 µm by 63 µm: the 4.7 MΩ bias resistor folded, the four sense pnps in a row,
the comparator pair common-centroid, the pull-downs and the power-down devices.*

The pictures are made from the layouts by `make layout-plot`. The trim network is simulated from its
schematic.

## Making the plots and the table

The plots and the characteristics table are made from the output of a sign-off run, outside CI, by
`tools/plot_datasheet.py`. It needs matplotlib, which CI does not install:

    python3 -m pip install -r doc/requirements.txt

After `signoff run` on both configurations (as `.ci/run` does), give the commit that was run:

    make datasheet-plots COMMIT=abc1234

The script reads `spec/values.csv` of each run folder, and the files that the trim, compliance,
startup, pd, loop, model, noise and psrr benches write into their own run folders. The peak table reads the
figures that the startup and pd benches print in each run folder's `run.log`. It stops with an error when a
file is missing or cannot be read. To plot from `signoff sim` runs instead, give each output folder
and the words that name its run:

    python3 tools/plot_datasheet.py --run build/sim/datasheet "signoff sim on commit abc1234"

The data files stay under `build/`, and only the PNG files are committed.
