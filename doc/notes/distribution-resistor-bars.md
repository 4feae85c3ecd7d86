# Distribution: bias strings drawn as bars

Each bias string of the distribution (vbpc and vbnc, 2.07 MΩ each) is drawn as sixteen straight bars
of res_high_po, w = 0.35, joined on li at alternate ends so that both ends of a string leave on the
west side. The schematic used to write each string as four resistors of 520 µm. A drawn bar brings a
head of its own, which the kit's model gives as 718 Ω plus 0.247 µm of effective body at w = 0.35,
about 960 Ω a bar, so four bars of 130 µm would be 0.56 % above one resistor of 520 µm. The schematic
now lists every bar as drawn, 129.25 µm long, and four of them give 518.24 kΩ against 518.33 kΩ for
one 520 µm resistor at tt.

Magic extracts each bar as `sky130_fd_pr__res_high_po_0p35` with the drawn length. The kit's combined
models, which the sign-off loads, define that cell as res_high_po at w = 0.35, so the extracted strings
simulate as the schematic does. The kit's older library file `sky130.lib.spice` has a model of its own
for that cell, which reads 575 kΩ for 520 µm where res_high_po reads 506 kΩ, so a hand deck built on
that file does not agree with the sign-off.

| Corner | vbpc, four resistors of 520 µm | vbpc, sixteen bars | vbnc, four resistors | vbnc, sixteen bars |
|---|---|---|---|---|
| tt, 27 °C, 1.8 V | 1.01279 V | 1.01276 V | 0.85836 V | 0.85839 V |
| ss, −40 °C, 1.62 V | 0.72612 V | 0.72611 V | 0.85291 V | 0.85291 V |
| ff, 85 °C, 1.98 V | 1.27623 V | 1.27618 V | 0.87628 V | 0.87633 V |

The string currents follow these voltages and agree within 0.03 % at every corner. Figures are from
the schematic, in a hand operating-point deck (not committed) that holds both versions of the block
side by side with the combined models, a 2 µA reference into ref and every output at 0.9 V. The
resistances are from the same models, one resistor alone at tt.
