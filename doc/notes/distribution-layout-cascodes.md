# Distribution layout: cascode fingers and output compliance

The first drawing of the distribution split every cascode into vertical fingers of w = 6.25 µm, so
that the cascodes fit a row as low as that: eight lvt fingers of l = 1 for each pMOS cascode (w = 50)
and four of l = 2 for each nMOS cascode (w = 25). DRC and LVS were clean and the block's own row held,
but the macro's compliance at ss_cold rose from 0.189 % with the distribution from its schematic to
0.195 % with the drawing, against its limit of 0.2 %. The sources were the worst outputs.

Sweeps of isrc0 from 0.4 V to 1.22 V on the block alone at ss, −40 °C and 1.62 V, with a 1.77 µA
reference into ref (the reference current of code 32 there), traced the change to the width of the
source cascodes' fingers:

| Block | Largest change of isrc0 from its value at 0.81 V |
|---|---|
| schematic, each pMOS cascode one finger of w = 50 | 0.182 % |
| first drawing, extracted | 0.188 % |
| schematic with the pMOS cascodes as eight fingers of w = 6.25 | 0.188 % |
| the same with four fingers of w = 12.5 | 0.186 % |
| the same with two fingers of w = 25 | 0.183 % |
| schematic with the mirror units as two fingers of w = 20 instead of one of w = 40 | 0.182 % |

The change appears at vdd − 0.4 V, where the cascode has the least headroom, and the kit's model gives
the narrow fingers less of it. The cascodes are now drawn with their gates along the row, two fingers
of w = 25 for each pMOS cascode and one finger of w = 25 for each nMOS cascode as in the schematic, in
the same row height as before. The macro's compliance at ss_cold came back to 0.191 %.

The first extraction of the block did not match its schematic at all: the cascode gates stopped at
the diffusion instead of reaching their vbnc and vbpc buses, and LVS reported three pfet_01v8_lvt
gates missing on vbpc. The gates now run to their bus.

The macro's figures are from `signoff sim signoff/megref.toml compliance --corner ss_cold` with each
drawing and with the distribution from its schematic. The sweeps are from the schematic and from the
extracted netlist that sign-off wrote, in a hand deck of the block alone (not committed).
