# Core: wiring resistance of the drawn core

The sign-off extracts the drawn core with capacitance only, so the resistance of its routes is bounded
here by hand. A resistance in Q1's emitter path adds its drop to the delta-VBE, which is VT·ln(7), 43.5 mV
at −40 °C. The output moves by the PTAT share (about 0.53) times the drop over that voltage, so 1 % of
output needs about 0.8 mV, which is 400 Ω at the 2 µA of branch A. A resistance in series with R1 moves
the PTAT part by its share of R1, which is at least 34.6 kΩ (74 units at code 63).

| Net | Route (layer, width, length) | Resistance | Current | Effect on the output |
|---|---|---|---|---|
| a | met2, 2.0 µm by 23 µm, with 15 vias at the cascode and a via array on Q1's emitter | 1.8 Ω | 2 µA at most | 3.6 µV, 0.004 % |
| e7 | met1, 3.0 µm by 22.7 µm to the edge, then up to four 2.0 µm by 3.65 µm bars to the farthest unit | 1.9 Ω | 2 µA at most | 0.003 % (in series with R1) |
| rtop | met1 drain strip 0.5 µm by 4.8 µm, three vias, met2 1.0 µm by 7.2 µm | 3.6 Ω | 2 µA | none in the PTAT relation, because the OTA senses R1 at its tap below rtop |
| vdd | met1 rail, 1.6 µm by 86 µm over the mirror row | 6.7 Ω end to end | 10 µA at most | 67 µV at most, which would move a mirror ratio by 0.13 % at gm/ID 20. The A and B units sit symmetrically about the start-up copy in the middle of the row, so a linear drop cancels |
| vss | met1 ring around the pnp array, 1.0 µm wide, and a 1.0 µm rail | under 4 Ω | 4 µA | bases and collectors only, under 16 µV |

Sheet and contact resistances are the kit's figures in Magic's technology file: 0.125 Ω per square on
met1 and met2, 4.5 Ω per via1 and 9.3 Ω per mcon. Route sizes are read from the layout script.

Magic's resistance extraction does work on this core, although it can fail on cells with bipolars. A run
with `parasitics = "rc"` extracted 1,326 wiring resistors beside the same 407 fF. The core's phase margin
moved by 0.02 degrees (worst 61.77 against 61.75 degrees, ff_hot, −40 °C, code 0), and the func bench at
tt moved isrc0 from 9.9967 to 9.9974 µA (0.007 %), inside the hand bound. The sign-off keeps `"c"`.

Figures are from the extracted layout: `signoff run` on the core's configuration with `"c"` and, once,
with `"rc"` (lvs, pex and spec), and `signoff sim` of the func bench at tt on the macro's configuration
with each extraction.
