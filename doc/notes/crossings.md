# Crossings of the corners

The three sign-off corners move process, passives, temperature and supply together: ss with high
resistors and capacitors at −40 °C and 1.62 V, and ff with low ones at 85 °C and 1.98 V. The
specification's ranges also allow the crossings below, which no locked corner holds. Each block's
shortest bench runs once at each of them: loop for the core and OTA, startup for the start-up, trim
for the trim network and decoder, and accuracy at one run for the distribution and the trim procedure.

`make crossings` runs all of them, three simulations at a time, and prints every row on the four
benches with its limit. A crossing that keeps a locked corner and moves only its temperature or supply
runs through `signoff sim`, which judges it. The others come from a local header that `benches.run`
builds from a locked corner, and the script holds their figures to the same rows. It writes
`build/review/crossings/summary.md` and exits non-zero when a row fails or a bench gives no figure.

| Crossing | Transistors | Resistors and capacitors | Temperature | Supply | Command for one bench |
|---|---|---|---|---|---|
| slow_cold | ss | high | −40 °C | 1.62 V | `signoff sim signoff/megref.toml BENCH --corner ss_cold -j 1 --at temp=-40` |
| fast_hot_1v62 | ff | low | 85 °C | 1.62 V | `signoff sim signoff/megref.toml BENCH --corner ff_hot -j 1 --at temp=85 --at vdd=1.62` |
| ss_cold_res_low_m40 | ss | low | −40 °C | 1.62 V | `python3 tools/review_runs.py crossings --only ss_cold_res_low_m40` |
| ss_cold_res_low_85 | ss | low | 85 °C | 1.62 V | `python3 tools/review_runs.py crossings --only ss_cold_res_low_85` |
| ff_hot_res_high_m40 | ff | high | −40 °C | 1.98 V | `python3 tools/review_runs.py crossings --only ff_hot_res_high_m40` |
| ff_hot_res_high_85 | ff | high | 85 °C | 1.98 V | `python3 tools/review_runs.py crossings --only ff_hot_res_high_85` |

The accuracy bench runs through `signoff sim` with `--samples 0`, so it sees the circuit without
mismatch, as the local runs do. Each `signoff sim` run writes to `build/review/crossings/CROSSING/BENCH`.

## Results

Every figure below is from the schematic, from `python3 tools/review_runs.py crossings --jobs 3` (the
command that `make crossings` runs once its build is done), run on commit 71bd733 with this note's
bench changes, before the macro's sign-off moved to the extracted core. A run of `make crossings` now
simulates the extracted core in the two crossings that go through `signoff sim`, and the schematic
core in the four that use a local header. The loop bench gives the worst of codes 0, 32 and 63, and the startup bench the slower of
codes 0 and 63.

| Crossing | Phase margin (≥ 45°) | Release margin (≥ 20 mV) | Start-up t99 (≤ 20 µs) | Trim steps (0.4 to 1.6 %) | Trim range up, down (≥ 15 %) | Error after trim at the crossing, worst (≤ 5 %) | Result |
|---|---|---|---|---|---|---|---|
| slow_cold | 67.4° | 33.2 mV | 11.9 µs | 0.746 to 1.39 % | 42.9 %, 23.7 % | 1.27 %, 1.27 % | pass |
| fast_hot_1v62 | 71.2° | 64.2 mV | 11.3 µs | 0.750 to 1.39 % | 43.1 %, 23.8 % | 0.59 %, 0.74 % | pass |
| ss_cold_res_low_m40 | 59.4° | 33.4 mV | 10.8 µs | 0.745 to 1.38 % | 42.8 %, 23.6 % | 0.43 %, 0.55 % | pass |
| ss_cold_res_low_85 | 68.0° | 64.5 mV | 11.3 µs | 0.750 to 1.39 % | 43.1 %, 23.8 % | 0.55 %, 0.55 % | pass |
| ff_hot_res_high_m40 | 69.0° | 34.1 mV | 11.6 µs | 0.746 to 1.38 % | 42.8 %, 23.7 % | 1.09 %, 1.09 % | pass |
| ff_hot_res_high_85 | 73.9° | 65.0 mV | 12.3 µs | 0.750 to 1.39 % | 43.0 %, 23.8 % | 0.68 %, 1.09 % | pass |

The start-up let go at every operating point of the loop, trim and accuracy benches in every
crossing, and after the supply ramp each output settled within 4·10⁻⁵ % of the working operating
point (limit 1 %). The first
error after trim is taken at the crossing's own temperature and supply (func_corners), the second
over −40 to 85 °C, 1.62 to 1.98 V and both ends of the output compliance (accuracy).

The lowest phase margin of every run, corners included, is 59.4° at ss with low resistors and
capacitors, −40 °C and code 0, against 61.5° at ff_hot, −40 °C. Note that `signoff run` can't see
this case, because its corners tie the passives to the process. The passive crossings also move the
current at code 32, 27 °C and 1.8 V furthest from 10 µA: 11.78 µA (trim code 14) at ss with low
passives and 8.72 µA (code 45) at ff with high ones, both well within the trim range.

The match row is a σ over 30 mismatch samples, so one run can't judge it. Its single-run figure was
within 0.03 % at every crossing and is not counted as a pass.
