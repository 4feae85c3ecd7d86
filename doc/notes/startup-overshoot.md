# Start-up: output overshoot at start-up and wake-up

The start-up pulls vgp down until Q1 carries 1/16 of branch A, which is about 44 % of the settled
branch current at code 32 and tt. What it does after that point decides the overshoot. Going from
there to twice the settled current takes only 0.06 to 0.15 V on vgp's 4.6 pF (about 0.46 pC), so the
start-up must take well under that charge from vgp once it has released.

## Cause

On main at f9e66dd every output overshot at every wake-up and supply-ramp start, by up to 11 times its
settled value. The pull-down on vgp (xpg, w = 0.42 µm, l = 8 µm) was driven by engage at the full
supply, so its current followed the gate drive, and it stayed on for about 0.8 µs after release for
two reasons:

- The comparator's mirror load (xm3 and xm4, 64 µm² of lvt gate) rose to vdd while xm1 was off during
  engagement. At release it had to slew back by about 0.45 V on the 0.12 µA tail, which took about
  0.5 µs.
- engage then discharged through the 0.25 µA sink (xm6, xm7) in about 0.2 µs more.

The overshoot starts on vgp. The reference copy of the core mirror carries it into ref, the sinks
follow ref at once, and the sources follow later because the nMOS copy must first pull pg down from
vdd through 4,320 µm² of gate. ref and pg leaving their clamps together do not cause it: with the
start-up fixed, pg falls to its settled value without undershoot, and ref overshoots by less than
20 mV.

The figures below come from a transient deck made from the deck that `signoff sim` wrote for the pd
bench at ff_hot and −40 °C, with the core from its schematic, code 63, pd high at the operating point
and falling at 1.01 µs, and the internal nodes saved. That deck is not part of the project.

| Node or figure | f9e66dd | a7133d0 with 24 pull-down units |
|---|---|---|
| Node a crosses su (release) | 1.61 µs | 2.30 µs |
| xpg current while engaged | 12.6 to 13.4 µA | 2.5 µA |
| xpg below 1 % of its peak | 2.39 µs | 2.35 µs |
| Charge taken from vgp after release | 8.55 pC | 0.11 pC |
| Charge taken from vbpc after release | 5.55 pC | 0.02 pC |
| vgp, lowest and settled | 0.58 V, 1.255 V | 0.84 V, 1.255 V |
| Core mirror unit xmr1, peak and settled | 12.1 µA over 0.5 µs, 1.64 µA | 7.8 µA for under 0.1 µs, 1.64 µA |
| ref, highest and settled | 1.45 V, 0.687 V | 0.704 V, 0.687 V |
| pg, lowest and settled | 0.576 V, 0.758 V | 0.758 V, 0.758 V |
| isnk0 peak | 99.5 µA at 2.40 µs | 20.4 µA at 2.87 µs |
| isrc0 peak | 98.1 µA at 2.36 µs | 16.6 µA at 3.77 µs |

The same wake-up through `signoff sim signoff/megref.toml pd_wake_dc --corner ff_hot --at temp=-40
--schematic` on f9e66dd read 96.8 µA against 8.76 µA at code 0 (11.0 times) and 99.4 µA against
16.4 µA at code 63 (6.1 times). The pd bench read 9.6 and 5.4 times, and the startup bench 3.3 and
2.0 times, on the same commit, corner and temperature. pd_wake_dc was a copy of the pd bench whose
transient starts from the operating point with pd high, used for these runs on a working branch and
not kept. The pd bench now runs that wake-up itself, as its second transient, and prints its peak
as `op_peak_ratio`.

## Fix

Two changes make the release fast and the pull-down weak enough that the remaining charge is small:

- The pull-downs on vgp and vbpc are a switch on engage in series with a copy of the start-up's
  resistor bias (24 and 4 units by w/l). Their current follows the 4.7 MΩ resistor and no longer the
  gate drive: 1.6 µA at ss and −40 °C in the ramp, 2.5 µA at ff and −40 °C.
- A quarter of a bias unit keeps the comparator's mirror load conducting while xm1 is off, and an
  equal copy on compare cancels it. The load's gate then moves about 50 mV at release instead of
  0.45 V. With the tail doubled to 0.25 µA and engage driven by an inverter, the pull-down stops
  within about 50 ns of the crossing.

The release point, the trickle, the idle hold and every power-down hold are unchanged.

## Attempts

Each figure below is the largest peak over settled value (the mean of the last 2 µs) of any output at
codes 0 and 63, from `signoff sim signoff/megref.toml BENCH --corner CORNER --at temp=T --schematic`,
so the core is simulated from its schematic.

| Bench | Corner | Attempt 1, −40 °C | 27 °C | 85 °C | Attempt 2, −40 °C | 27 °C | 85 °C |
|---|---|---|---|---|---|---|---|
| startup | tt | 1.17 | 1.04 | 1.00 | 1.20 | 1.13 | 1.10 |
| startup | ss_cold | 1.38 | 1.10 | 1.01 | 1.22 | 1.12 | 1.08 |
| startup | ff_hot | 1.12 | 1.06 | 1.04 | 1.18 | 1.16 | 1.13 |
| pd | tt | 1.29 | 1.08 | 1.02 | 1.25 | 1.07 | 1.03 |
| pd | ss_cold | 1.36 | 1.11 | 1.03 | 1.32 | 1.10 | 1.03 |
| pd | ff_hot | 1.24 | 1.06 | 1.02 | 1.22 | 1.06 | 1.02 |
| pd_wake_dc | tt | 1.33 | 1.12 | 1.03 | 1.29 | 1.10 | 1.04 |
| pd_wake_dc | ss_cold | 1.39 | 1.15 | 1.05 | 1.34 | 1.13 | 1.05 |
| pd_wake_dc | ff_hot | 1.28 | 1.09 | 1.02 | 1.24 | 1.08 | 1.03 |
| Worst start-up t99 (startup) | | 14.07 µs | | | 12.14 µs | | |
| Worst wake (pd, pd_wake_dc) | | 8.01 µs | | | 5.29 µs | | |

Attempt 1 (commit e4efb6e) replaced the comparator's mirror load with a fixed pMOS copy of half the
tail and used 12 pull-down units. It met the peak everywhere, but it had two faults:

- A ratio of tail to load copies decided the comparator instead of the mirror, which about doubled
  its input offset against the 20 mV release margin.
- With a fixed pull-up on compare, the pair could no longer pull compare low at zero current, where
  node a sits at 0 V. Only the slow idle path engaged the start-up, so a wake-up engaged 0.3 µs later.
  Its first version also hung 99 µm² of long-gate copies on the bias line, which then took 1.7 µs to
  charge after power-down. The pull-down copies were given 1 µm gates for that reason.

Attempt 2 (commit a7133d0) restored the mirror with the keep-alive pair and doubled the pull-down to
24 units, which brought t99 at ss_cold and −40 °C back from 14.1 µs to 12.1 µs and the worst wake-up
from 8.0 µs to 5.3 µs. Its wake-up at ff_hot and −40 °C takes 0.11 pC from vgp after release, against
0.18 pC for attempt 1 and the budget of about 0.4 pC.

## Attempt 2 with the core extracted

The worst cases of attempt 2 were rerun on commit a7133d0 with the core extracted, as the sign-off
simulates it (`signoff sim signoff/megref.toml BENCH --corner CORNER --at temp=-40`, no
`--schematic`).

| Bench | Corner, −40 °C | Peak over settled | Time |
|---|---|---|---|
| startup | ss_cold | 1.25 | t99 12.12 µs |
| startup | ff_hot | 1.20 | t99 11.03 µs |
| pd | ss_cold | 1.35 | wake 5.13 µs |
| pd | tt | 1.28 | wake 4.15 µs |
| pd_wake_dc | ss_cold | 1.37 | wake 5.25 µs |
| pd_wake_dc | ff_hot | 1.27 | wake 3.32 µs |

The other rows were rerun on the same commit with the core extracted:

| Row | Limit | Result | Runs |
|---|---|---|---|
| loop_pm | ≥ 45° | 61.8° | every corner at −40, 27 and 85 °C, worst ff_hot, −40 °C |
| startup_margin | ≥ 20 mV | 32.8 mV | the same, worst ss_cold, −40 °C |
| pd_hold_leak | ≤ 1 nA | 1.0 pA | every corner at −40, 27 and 85 °C |
| pd_dc_current | ≤ 1 µA | 0.022 µA | the same, worst ff_hot, 85 °C |
| pd_output | ≤ 0.1 µA | 83 pA | the same, worst ff_hot, 85 °C |
| pd_entry | ≤ 5 µs | 0.34 µs | pd at ss_cold and tt, −40 °C |
| pd_current | ≤ 1 µA | 0.0013 µA | the same |
| pd_modes_t99 | ≤ 20 µs | 5.36 µs | ss_cold −40 °C, tt 27 °C, ff_hot 85 °C, every mode released |
| quiescent | ≤ 60 µA | 20.29 µA | tt |
| func_typical | ≤ 5 % | 0.038 % | tt |
| trim steps | 0.4 to 1.6 % | 0.746 to 1.392 % | each corner at its own temperature |
| line | ≤ 2 %/V | 0.358 %/V | ss_cold, −40 °C |
| compliance | ≤ 0.2 % | 0.189 % | ss_cold, −40 °C |

Every released flag in these runs reads 1. `make iq-hot` reads 3.4 pA into vgp from the off
pull-down at ff and 85 °C (at most 4 nA), because the off switch now sits above a bias copy that
holds its source at vss. The planted fault `idle_hold_on_a` still fails pd_dc_current (9.6 to 52 µA
at tt, `signoff sim ... pd_leak --corner tt` with the patch applied). The accuracy, tc and model
benches were not rerun, since the start-up is fully released at every operating point that they use.

## What is left

After release the core's OTA still slews vgp down with its whole tail, because node a charges ahead
of the sense tap, which sits behind the seven Q7 emitters and the R1 string. The core mirror unit
reaches 7.8 µA against its settled 1.64 µA for under 0.1 µs at ff_hot and −40 °C. The capacitance of
ref and pg filters this, so the outputs stay within 1.4 times their settled value, but a faster
distribution would pass more of it.
