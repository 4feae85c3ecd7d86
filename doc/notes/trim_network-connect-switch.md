# Connect switch too weak at ss and -40 C

A first connect gate of 1 um pMOS (l 0.35) beside 1 um nMOS (l 0.15) measured 18 kohm at ss, 1.62 V and -40 C with the tap at 0.85 V, and 14 kohm with the tap at 0.8 V. That is 3.6 % of R2 at code 63 against the 1 % target. At a high tap the nMOS half has only about 0.1 V of overdrive once its body effect is counted, so the pMOS half must carry the switch there.

The pMOS half was widened to 4 um and the nMOS half to 2 um. The gate now measures 4.6 kohm in the same case and 2.8 kohm at ss and 85 C, with a gate area of 1.7 um^2 per switch. The sense gates carry no DC current and keep the small size (21 kohm worst).

Figures are from the schematic, in a hand deck of one transmission gate swept over tap voltage at each corner (not committed).
