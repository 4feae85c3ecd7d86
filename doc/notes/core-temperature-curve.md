# Core: temperature curve off centre

The first full run of the tc bench at tt gave a box TC of 113.5 ppm/°C, above the 100 ppm/°C that the
accuracy budget allows at every corner. The current rose from 9.86 µA at −40 °C to a peak near 65 °C,
so the PTAT part was too strong: its share of the current at 27 °C was 0.53, while a flat slope at the
middle of the range needs about 0.51. The cause was R2/R1 at 15.3, set from the units' nominal values
before the head and body temperature coefficients were counted.

The R1 unit went from 450 to 468 ohm (l 2.69 to 2.85 um) and the R2 unit from 6.90 to 6.71 kohm
(l 13.53 to 13.13 um), so R2/R1 is now 14.3. The peak moved to about 22 °C and the box TC fell to
42.3 ppm/°C at tt. The same change kept code 32 at 9.99 µA at tt.

The first tc run also stopped with no figure, because its 5 °C sweep did not include 27 °C, the
reference temperature of the box method. The sweep now adds 27 °C.

Figures are from the schematic, from `signoff sim signoff/megref.toml tc --corner tt` before and
after the change.
