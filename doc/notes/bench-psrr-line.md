# Benches: supply rejection at low frequency against the line bench

The psrr bench puts 1 V of AC on vdd alone at code 32, with the loads' supply (vload) quiet, and
prints each output's rejection as −20 log10 of (|di|/I)/(|dvdd|/vdd). It also prints the worst
output's |di| over 10 µA per volt at 10 Hz and 1 kHz, which is the unit of the line row. The line bench
instead takes the secant of each output from 1.62 to 1.98 V with vload following vdd. The two agree
only where the output is linear in vdd and the sinks' load supply does not matter, which holds at
ff_hot and not at tt or ss_cold.

| Corner, temperature, vdd | psrr at 10 Hz (%/V) | DC slope, vload fixed (%/V) | DC slope, vload following (%/V) | DC secant 1.62 to 1.98 V, vload following (%/V) | line bench (%/V) |
|---|---|---|---|---|---|
| tt, 27 °C, 1.8 V | 0.200 (isnk0) | 0.196 (isnk0) | 0.090 (isnk0) | 0.075 (isnk0) | 0.075 |
| ss_cold, −40 °C, 1.62 V | 1.838 (isrc0) | 1.80 (isrc0) | 1.80 (isrc0) | 0.357 (isrc0) | 0.358 |
| ff_hot, 85 °C, 1.98 V | 0.0795 (isrc0) | 0.0795 (isrc0) | 0.0795 (isrc0) | 0.085 (isrc0) | 0.085 |

The DC slopes are from 10 mV steps between operating points (downward at ff_hot, which sits at the
top of the range). They were run by hand in ngspice on copies of the psrr bench's decks from the
`signoff sim` runs below, with the control block replaced by the operating points. The line bench's
figure is its own, at the corner's temperature. Every run simulates the extracted core and the other
blocks from their schematics.

At tt the sinks carry the difference. When vload follows vdd, the sinks' output voltage rises with it
and their output conductance cancels about half of their change from vdd, so the line bench reads
less than a change of vdd alone.

At ss_cold the sources' current is not linear in vdd. isrc0 rises by 1.8 nA over the first 10 mV
above 1.62 V and by 12.9 nA up to 1.98 V, and a first hand run on the same circuit put it within
1 nA of its 1.98 V value from 1.8 V up. The slope at 1.62 V is therefore five times the secant over
the range. The line row judges the secant and passes with 0.36 %/V, while the local slope at the bottom
of the supply range is 1.8 %/V, within the row's 2 %/V by about 10 %. The row line_1khz reads that
slope at 1 kHz at code 32 alone, where ss_cold is untrimmed, so it does not hold a trimmed part's
slope to 2 %/V.

At ff_hot the three figures agree within 7 %.

## Runs

Both benches were run on commit 3f3652c, with each corner in its own folder:

    signoff sim signoff/megref.toml psrr --corner CORNER --out build/sim/psrr_CORNER
    signoff sim signoff/megref.toml line --corner CORNER --out build/sim/line_CORNER
