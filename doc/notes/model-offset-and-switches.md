# Model: OTA offset and R2 switches

The model's first form had only the unit pnp, the resistor units and the mirror and distribution
ratios. Evaluated against the tc bench's run at tt (`signoff sim signoff/megref.toml tc --corner tt`,
core extracted), it read 0.31 to 0.40 % above the transistor circuit at every temperature. Two terms
of the core were missing.

- The OTA's systematic offset holds the sense tap 0.19 mV below node a at 27 °C. That takes 0.4 % from
  the PTAT part, since R1 carries about 51 mV.
- The switches in each R2 path (the always-on or connect gate and the tap nMOS) add 1.73 kΩ at 27 °C,
  0.25 % of R2 at code 32, with a TC four times the resistor body's.

The model now fits both from block runs. The offset is read from the chain with the OTA driving its
own sense input until its output sits at vgp, and the switches from R2a of the trim network at code 32
less its units. With them the model is within 0.13 % of the transistor circuit at every corner.

Note also that the unit pnp's ideality comes out at 1.012 to 1.013, not 1. The model takes the PTAT
part as n·VT·ln 7 with that n, because VT·ln 7 alone would read 1.2 % low on the PTAT part.

Figures are from the extracted core, from the model bench's runs
`signoff sim signoff/megref.toml model --corner X` at each corner, and, for the first form, from a
hand evaluation of its equations against the tc run above (not committed).

## Bench time

The trim network has about a thousand devices. Solved beside the mirror chain at each of its 136
sweep points, it made the block run take 2 minutes. It now runs in a deck of its own over
temperature only, and the block runs take about 25 s of the bench's 2.3 CPU-minutes. The transistor
circuit's 34 operating points take most of the rest.
