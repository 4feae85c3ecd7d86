# Noise: which devices set the output noise

The output current noise at code 32 is set by the core and the distribution's nMOS reference. The
table gives each group's share of isrc0's noise power at tt, 27 °C, read from ngspice's per-device
noise contributions (`noise` with one point per summary). isnk0 gives the same shares within
about 2 points. At ff_hot, 85 °C the OTA input pair's share at 100 kHz rises to 38 %, and every other share
is within 4 points of tt.

| Frequency | Density (pA/√Hz) | Q1 | Q7's seven units | nMOS reference xnr | OTA input pair | Trim resistors | Other devices |
|---|---|---|---|---|---|---|---|
| 10 Hz | 219 | 39 % | 21 % | 20 % | 8 % | 0 % | 12 % |
| 1 kHz | 27 | 26 % | 14 % | 31 % | 8 % | 1.5 % | 19 % |
| 100 kHz | 11.4 | 3 % | 2 % | 21 % | 33 % | 8 % | 33 % |

Below 1 kHz the flicker noise of the pnp array dominates, and Q1 alone gives more than the
seven Q7 units together. The nMOS reference (w = 10, l = 8, 2 µA) follows with its own flicker
noise, and its channel noise still gives a fifth at 100 kHz. There the OTA input pair's channel
noise leads.

The kit's res_high_po makes thermal noise in `.noise` and no flicker noise, because its model has
none. The trim resistors' share below 1 kHz is therefore missing from every figure of the noise
bench, and the 10 Hz density and the integrated noise read low by an amount that the kit can't
give.

The contributions come from hand runs of copies of the noise bench's decks from `signoff sim
signoff/megref.toml noise --corner tt` (and ff_hot) on commit 3f3652c, with the control block
replaced by two `noise` runs at 10 points a decade and the per-device vectors summed by device
group in a scratch script. The core is extracted and the other blocks are schematics.
