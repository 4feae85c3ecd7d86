# Runs outside CI

These `make` targets cover findings of the design review that are too long for CI. Each result
below is from the schematic, from the run named, on the sources of the commit that adds it.

## Connect switch and R2 balance (`make switch-op`, DR8)

ss process, res high, 1.62 V, at −40, 27 and 85 °C. The connect switch's resistance is its voltage over R2b's current, and the ratio
compares the currents in the first units of R2a and R2b.

| Temperature | Code | Connect switch | Share of R2 at the code | R2a/R2b current − 1 |
|---|---|---|---|---|
| −40 °C | 0 | 3.79 kΩ | 0.42 % | 165 ppm |
| −40 °C | 32 | 3.96 kΩ | 0.57 % | 196 ppm |
| −40 °C | 63 | 4.20 kΩ | 0.85 % | 247 ppm |
| 27 °C | 0 | 1.48 kΩ | 0.16 % | 251 ppm |
| 27 °C | 32 | 1.53 kΩ | 0.22 % | 288 ppm |
| 27 °C | 63 | 1.60 kΩ | 0.31 % | 350 ppm |
| 85 °C | 0 | 1.12 kΩ | 0.12 % | 358 ppm |
| 85 °C | 32 | 1.14 kΩ | 0.16 % | 410 ppm |
| 85 °C | 63 | 1.17 kΩ | 0.23 % | 510 ppm |

## Start-up current into vgp (`make iq-hot`, DR11)

ff_hot, 85 °C, 1.98 V, code 32: the released start-up's pull-down on vgp carries 0.73 pA against a
limit of 4 nA.

## Temperature coefficient at forced codes (`make tc-codes`, DR7)

tt, 1.8 V, −40 to 85 °C in 5 °C steps. The worst output's box TC is 45.6 ppm/°C at code 8, 42.3 ppm/°C
at code 32 and 45.2 ppm/°C at code 49, so the uniform strings keep the TC within 3.3 ppm/°C across the
codes that trim reaches at the corners.

## Start-up with mismatch (`make startup-samples`, DR4)

ss_cold, −40 °C, 1.62 V, codes 0 and 63, 30 mismatch samples (seeds 1 to 30). Every sample settled
within 1 % by 12.07 µs (sample 21 was the slowest) against a limit of 20 µs, and its final current was
within 0.03 % of the working operating point, so no sample stayed in the low-current band. This run
took each output's last point as its final value, before the bench moved to the mean of the last 2 µs.

The run was repeated on commit 172bdb8, with the start-up's bias-limited pull-downs and keep-alive
copies, schematic core. Every sample settled within 1 % by 12.35 µs (sample 12 was the slowest),
its final current was within 0.001 % of the working operating point, and no output rose above 1.26
times its settled value (sample 26), against the peak rows' limit of 2. The run took 28 min with two
samples at a time.

## Slow ramp and supply dip (`make startup-variants`, DR5)

ss_cold, −40 °C, 1.62 V, codes 0 and 63.

| Variant | Supply | Every output within 1 % of its final value from | Final value against the working operating point |
|---|---|---|---|
| 1 ms ramp | 0 to 1.62 V in 1 ms | 872 µs (vdd near 1.41 V) | 2·10⁻⁵ % |
| 2 µs dip | 1.62 V, down to 0.5 V from 20.1 to 22 µs | 24.9 µs, 2.8 µs after vdd is back | 2·10⁻⁵ % |

Both settle in the working state at both codes, so the cascode biases and the start-up recover from a
slow ramp and from a dip that takes the supply well below the core's headroom.

At ss and 85 °C the switch falls to 1.1 kΩ rather than rising, because the transmission gate's nMOS half
has about 1 V of gate drive there while the pMOS half is near its threshold.

## pd toggled at 10 kHz (`make pd-toggle`)

ss_cold, −40 °C, 1.62 V, codes 0 and 63, schematic core, on the sources of commit b625300. pd is
high for 50 µs every 100 µs, five times, starting from the working operating point, and each wake
is judged over the 5 µs that end 0.5 µs before the next entry.

| Code | Wakes released | t99 after pd falls, each wake | Settled value against the operating point |
|---|---|---|---|
| 0 | 5 of 5 | 3.98 to 3.99 µs | 6.6·10⁻⁶ % |
| 63 | 5 of 5 | 3.34 to 3.35 µs | 2.5·10⁻⁵ % |

Every wake ends in the working state within 4 µs, against the 20 µs of the wake row, and the
engage line is below 1 mV at the end of each. The run took 11 min on one core, which is why it is
kept out of CI. A run on commit b8a19f1, before the start-up's bias switch became lvt, gave the same
figures to 0.01 µs. A first run of this deck judged each wake over a window that reached into the next
entry, so every wake but the last read t99 = 50 µs. The window now ends 0.5 µs before pd rises.
