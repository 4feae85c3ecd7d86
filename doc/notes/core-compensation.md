# Core loop: compensation on vgp

The OTA loop was first compensated with a 0.8 pF MIM from vgp to vdd. With ideal resistors in place
of the trim network it gave 50 degrees of phase margin at 0.9 MHz (tt, 27 C), because the poles at
node a and at the sense tap sit only a few MHz above the crossover. A 1.8 pF MIM gave 64 degrees and
3.2 pF gave 73 degrees, so the core uses 3.2 pF (40 um by 40 um).

With the real trim network, its buses and the decoder in place, the loop bench gave 51 to 61 degrees at tt
and 49.7 degrees at ff, -40 C. The switches and bus capacitance on the sense and connect taps move the
second pole down. The margin meets the specification's 45 degrees but not the 60 degrees that the
budget asks for.

A 50 kohm res_high_po in series with the MIM adds a zero near 1 MHz, which lifted the worst case
(ff, -40 C) from 49.7 to 66 degrees at 580 kHz. A 28 kohm resistor gave 60 degrees and 82 kohm gave 69
degrees at a higher crossover.

Figures are from the schematic: the first three from hand decks of the core with ideal resistors for the trim network (not committed), the rest from the loop bench through `signoff sim signoff/megref.toml loop` at each corner.
