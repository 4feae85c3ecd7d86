# Bench: step near 60 °C at ff_hot

The datasheet's temperature plot (Figure 1) shows the trimmed output at ff_hot above its curve at
60 °C, while the model's curve stays smooth. The circuit has no step there. The point is an operating
point that ngspice accepted before it had settled, and such points turn up at other temperatures and
corners as well.

## Cause

ngspice ends a Newton run when two successive iterates agree within reltol of every node voltage.
The default reltol of 1e-3 allows about 0.6 mV on node a and 1.3 mV on vgp. The output rests on the
51 mV across R1, so an iterate that stops 0.1 mV short on node a and vgp moves it by several
hundredths of a percent.

Most operating points of the macro need more than the 100 iterations of the first Newton run.
ngspice then reaches them by stepping, and its last Newton run starts close to the solution and ends
far inside the tolerance. At a few temperatures the first Newton run converges in 40 to 90 iterations
and stops short, and those points lie 0.01 to 0.08 % above the curve. Which temperatures converge
directly changes with the netlist, so the stray point moves between commits. In the tc bench's
5 °C sweep on commit bf1a275 it was at 60 °C at ff_hot and at 15 °C at ss_cold, and on commit
85f72e2 it is at 30 °C at ff_hot.

Three runs rule out the circuit. With reltol at 1e-5, or with the first Newton run skipped
(`option noopiter`, schematic, 55 to 62.5 °C), every point falls on a smooth curve. At reltol 1e-6
the sweep below prints vgp, a, sense, e7, rtop, su, compare, idle, vbpc, ref, pg, the connect bus
and the supply current, and none of them steps. Engage stays below 1 mV, so the start-up is
released throughout.

## Runs

A scratch deck built on `circuit()` of `benches/run.py` swept 50 to 70 °C in 0.5 °C steps at ff_hot
and 1.8 V, at code 16 (the trimmed code) with the outputs at 0.9 V, on commit 85f72e2. The schematic
core came from `local_environment`, and the extracted core from the netlist of
`signoff sim signoff/megref.toml tc --corner ff_hot`. Deviations are of isrc0 against the same sweep
at reltol 1e-6, vntol 1e-9 and abstol 1e-15.

| Core | reltol | Points more than 0.005 % off | Largest deviation |
|---|---|---|---|
| schematic | 1e-3 (default) | 55.5, 57, 61.5 and 62 °C | 0.047 % |
| schematic, 55 to 65 °C only | 1e-4 | 55.5 °C | 0.008 % |
| schematic | 1e-5 | none | below 0.0001 % |
| extracted | 1e-3 (default) | 56.5, 57 and 64 °C | 0.076 % |
| extracted | 1e-5 | none | 0.0002 % |

Setting vntol to 1e-9 or abstol to 1e-15 alone left every stray point in place. The extracted
sweep took 101 s at reltol 1e-3 and at 1e-6 alike.

The tc bench, `signoff sim signoff/megref.toml tc --corner ff_hot,ss_cold` on commit bf1a275 with the
core extracted, is the circuit of the datasheet's plot. With reltol at 1e-5 only the stray points
moved, and every other point of every output was the same to 0.0001 µA.

| Corner | Temperature | isrc0, reltol 1e-3 | isrc0, reltol 1e-5 | Box TC, reltol 1e-3 | Box TC, reltol 1e-5 |
|---|---|---|---|---|---|
| ff_hot | 60 °C | 9.9838 µA | 9.9809 µA | 46.08 ppm/°C | 46.08 ppm/°C |
| ss_cold | 15 °C | 9.9542 µA | 9.9532 µA | 51.00 ppm/°C | 50.18 ppm/°C |

On commit 85f72e2 with the core extracted, `signoff sim` gave these figures.

| Bench | Corner | Figure | reltol 1e-3 | reltol 1e-5 |
|---|---|---|---|---|
| tc | tt | box_ppm | 42.50 | 41.09 |
| tc | ff_hot | box_ppm | 48.44 | 46.06 |
| tc | ss_cold | box_ppm | 50.26 | 50.26 |
| func | tt | err_max_pct | 0.03782 | 0.03782 |
| loop | tt | pm_deg, worst | 65.09 | 65.09 |
| loop | ff_hot | pm_deg, worst | 61.75 | 61.75 |
| loop | ss_cold | pm_deg, worst | 67.48 | 67.48 |
| loop | tt, ff_hot, ss_cold | release_margin_mv, worst | 33.55, 33.85, 32.82 | 33.55, 33.85, 32.82 |
| model | ff_hot | err_max_pct | 0.129 | 0.129 |

In the model bench at ff_hot the transistor circuit read 10.0004 µA at 30 °C with the default and
9.9970 µA with reltol 1e-5.

## Fix

The point decks of `benches/run.py`, which solve the operating points of the accuracy, tc and model
benches' transistor runs, skip plain Newton and start every point from dynamic gmin stepping
(`SOLVER`: `optran 0 1 1 0 1e-6 0` and `option gminfactor=2`). No point is then taken from a first
Newton run that stopped short, and gmin stepping ends within 1e-9 of a run at reltol 1e-6 (see the
note "Benches: operating points start from gmin stepping", section Cause). The reltol is not
tightened for this. The `[spice]` table of `signoff/megref.toml` sets KLU alone, `circuit()` adds
KLU and its nodesets, and only the model bench's block decks set reltol 1e-5. The plain decks keep
ngspice's default tolerances. The circuit is unchanged.
