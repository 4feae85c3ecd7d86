# Benches: operating points start from gmin stepping

The point decks of `benches/run.py` (the accuracy, tc and model benches' transistor runs) solve each
operating point with ngspice's dynamic gmin stepping straight away. Plain Newton from the nodesets
is skipped, because on this circuit it either fails or stops short of the solution.

## Cause

Newton converges slowly on the macro from any start but the exact solution, so the convergence test
on successive iterates can pass while the iterates are still moving. In the accuracy bench's
conditions deck at tt, 20 of the 22 points spent their 100 plain iterations, failed and went on to
gmin stepping, which took about 450 iterations more. The two others, at 85 °C and 1.8 V, converged
by Newton alone and read 0.04 % high, which no figure at tt picks up. These are the figures that
changed when every point went through gmin stepping (signoff sim, core extracted, commit 85f72e2
against 5272610; the accuracy bench at tt, ss_cold and ff_hot, nominal and samples 1 and 2, and the
tc and model benches at tt):

| Run | Figure | Plain Newton where it converged | Gmin stepping at every point |
|---|---|---|---|
| accuracy, ff_hot | err_corner_pct | 0.4820 | 0.5804 |
| accuracy, ff_hot sample 1 | err_corner_pct | 0.2295 | 0.3287 |
| accuracy, ff_hot sample 2 | err_corner_pct | 0.2215 | 0.3159 |
| tc, tt | box_ppm | 41.09 | 42.51 |
| model, tt | quiescent_err_pct | 0.2218 | 0.1817 |

At ff_hot the four points at 85 °C and 1.98 V, the grid's two and the corner's two, converged by
Newton and read about 0.1 % high. err_max_pct kept its value because its worst point is at −40 °C.
In the tc sweep the points at 75 and 85 °C converged by Newton, 0.003 % and 0.04 % high. Every
other figure of those nine accuracy runs, and of the model bench, is unchanged to the last printed
digit. Gmin stepping agrees within 1e-9 with a run at reltol 1e-6, while plain Newton at reltol 1e-6
still stopped 6e-7 short.

A better start does not help. These were tried in hand decks on the tt circuit and dropped:

- A `dc` sweep, which starts each point from the one before, failed its Newton step at almost every
  point and fell back to gmin stepping, even for a 1 mV step of one output.
- Nodesets on every node, taken from the solved reading point, let Newton converge in 7 iterations at
  that point only. At −40 °C or 1.62 V it failed again.
- Device bypass (`option bypass=1`) halves the load time, but it moves the currents by up to 3e-7, and
  with a tighter reltol one sample converged to a state with the start-up engaged.

## Fix

The point decks begin with `optran 0 1 1 0 1e-6 0`, which skips plain Newton, keeps gmin and source
stepping and deselects the transient operating point, whose settled state is no DC solution. They
also set `option gminfactor=2`, which took fewer iterations than the default 10 in all nine runs
above, by about a tenth in total. Points with equal temperature, supply, code and output voltage share
one operating point, so the corner points at a locked corner and the match point at code 32 cost
nothing.

A failed operating point leaves the previous point's vectors in place, and the deck used to print
the previous point's currents under the failed label. The point decks now set `strict_errorhandling`, so
ngspice stops at the first failed point and the bench names it and fails. When dynamic gmin stepping
fails and a slower method rescues a point, the bench prints how many points needed it.

Each accuracy run still solves about 20 operating points of about 300 iterations each, so the run is
about a fifth shorter and still above the 40 s that the plan asks for (see `ci-time.md`).

## Why Newton fails, and where the time goes

A Newton run that fails from the nodesets at every point could point at a node that only gmin holds
or a device at a model discontinuity, so the conditions deck and the reading deck of one
`signoff sim signoff/megref.toml accuracy --corner tt --samples 0 -j 1` run on commit f9e66dd (core
extracted) were rerun by hand in a scratch folder, with pieces changed one at a time. "Newton" below
means `option itl1=500`, `option reltol=1e-5` and no `optran` line, so ngspice tries 500 plain
iterations before it steps gmin. Each conditions deck has 22 points and 19 operating points, and two
decks ran at a time.

| Deck | Solver | Points solved by Newton | Time | isrc0 at −40 °C, 1.62 V, output at 0.4 V |
|---|---|---|---|---|
| as the bench writes it | gmin stepping | none tried | 33.9, 52.3 and 32.3 s | 9.95035 µA |
| as the bench writes it | Newton | 0 of 19 | 95.2 s | 9.95035 µA |
| pnp_05v5 without rb, re and rc, so no internal nodes | Newton | 2 of 19 | 81.8 s | 9.94930 µA |
| decoder's selects driven by sources, sel32 following vdd | gmin stepping | none tried | 10.0 and 10.0 s | 9.95036 µA |

On the reading point alone Newton also failed, and fell to gmin stepping, with the pnp's
current-dependent base resistance made constant (irb = 0), without rb, re and rc, with the dummy pnp
(every terminal on vss) removed, and with the decoder replaced by sources. No run at tt printed a
singular-matrix warning. So no single node or device keeps Newton from converging. The macro's
high-gain loops (the OTA around the core and the start-up's comparator) need the path that gmin
stepping gives, and nothing found is a circuit flaw. The ff_hot run that warned at a Q7 emitter was
not repeated here.

The decoder is where the time goes. Its 103 standard cells hold 721 transistors, about as many as the
rest of the macro, and with them in place the conditions deck took 7,785 iterations at 4.1 ms each
against 6,137 at 1.6 ms without them (`rusage totiter` in the two runs of the table). The deck took
about 70 to 80 % less time without it, with the same currents to 1e-6. Its outputs are static during
the bench, but sources in its place would be a change to the simulated circuit, not to the solver.
The specification asks for the whole circuit with whatever logic acts during the run, and for no
ideal source in or between the analog blocks, and whether a static decoder may be left out under
those rules was not settled here. The decoder stays as transistors and the bench is unchanged. A
first try with the selects held at a fixed 1.8 V moved the points at 1.62 V by 0.18 %, because the
trim switches' gates then saw more than vdd.

Turning off gmin and source stepping as well (`option gminsteps=0`, `option srcsteps=0`) did not
stop the run. ngspice fell silently to its transient operating point and printed 9.97635 µA at the
reading point, 0.18 % below the 9.99474 µA of gmin stepping, as the kit notes warn.

The bench itself, timed alone at tt with `signoff sim signoff/megref.toml accuracy --corner tt
--samples 0 -j 1` on commit f9e66dd, took 55.9, 39.9, 49.4 and 56.1 s (see "CI wall time"), with
the same figures each time (err_max_pct 0.7324, err_corner_pct 0.146, match_dev_pct 0.0214). The
item `bench_time:accuracy` stays pending.
