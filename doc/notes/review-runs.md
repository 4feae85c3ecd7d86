# Runs outside CI

These `make` targets cover findings of the design review that are too long for CI. Each result
below is from the schematic, from the run named, on the sources of the commit that adds it.

## Connect switch and R2 balance (`make switch-op`, DR8)

ss_cold, 1.62 V. The connect switch's resistance is its voltage over R2b's current, and the ratio
compares the currents in the first units of R2a and R2b.

| Temperature | Code | Connect switch | Share of R2 at the code | R2a/R2b current − 1 |
|---|---|---|---|---|
SWITCH_ROWS

## Start-up current into vgp (`make iq-hot`, DR11)

ff_hot, 85 °C, 1.98 V, code 32: the released start-up's pull-down on vgp carries IQHOT against a
limit of 4 nA.
