# Solver gmin looks like switch leakage

The ngspice default gmin of 1e-12 S sits across every MOS junction. Each R1 tap carries the junctions of two nMOS switch halves to vss, so the taps together lose about 0.1 nA that no device draws. That shifted the R2b resistance derived from the current balance by 0.02 % at code 32 and tt. Set `option gmin=1e-15` in a deck that measures leakage or the R2a to R2b current ratio, so that the figure shows the devices and not the solver.

Figures are from the schematic, in a hand deck of the trim network with test currents (not committed).
