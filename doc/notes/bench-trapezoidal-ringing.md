# Startup bench: trapezoidal ringing read as a wrong state

The first supply-dip run at ss_cold ended with the outputs 3.65 % from the working operating point,
which looked like a core stuck in a wrong state after the dip. Every node voltage was back to its
value before the dip to six digits, and the mean of isrc0 over the last 20 µs matched it to 1 ppm.
The current through the ammeter alternated by ±3 % from one time point to the next: trapezoidal
integration rings in the 1 pF load capacitor's current after the 0.1 µs supply edges, and the bench
took the last point as the final value.

The startup bench now integrates with Gear and takes each output's final value as its mean over the
last 2 µs of the run.

Figures are from the schematic, in `make startup-variants` at ss_cold.
