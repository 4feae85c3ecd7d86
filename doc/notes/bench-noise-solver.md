# Benches: noise analysis of the whole macro

The noise bench runs ngspice's `noise` on the whole macro twice, once for isrc0 and once for isnk0.
Three things stopped it from printing a figure, and each was fixed in the deck.

## KLU has no noise analysis

The configuration's `[spice] options = "klu"` reaches every deck as `.option seed=1 klu` ahead of the
deck's own lines. ngspice-45 then refuses the analysis with "Noise simulation is not (yet) supported
with 'option KLU'", and `doAnalyses` adds "Too many iterations without convergence", which misleads.
The deck now sets `.options sparse`, which comes after the sign-off's line and wins. Every analysis in
the run's log then opens with "Using SPARSE 1.3 as Direct Linear Solver". This was seen on a copy of
the bench's `run.sp` from a `signoff sim` run at tt with the `.options sparse` line taken out, and in
a deck of two resistors.

The sparse solver costs little here. The whole bench, one operating point and two noise sweeps of
101 points, took 14 to 20 s a corner in `signoff sim` runs.

## The save list also applies to the noise analysis

The release check saves only the start-up's engage node and two output currents before its `op`.
ngspice kept that list for the noise analysis, found none of its vectors in it, and skipped the
analysis with "Error: no data saved for Noise analysis; analysis not run", again with "Too many
iterations without convergence". The deck clears the list with `delete all` after the `op`. This
and the next failure were met in `signoff sim signoff/megref.toml noise --corner tt` runs and in hand
copies of their decks.

## The input source needs an AC value

The analysis names vsup as its input source. Without an AC value ngspice warns "Noise input source
vsup has no AC value" and then aborts with "ac input not found". vsup now carries `ac 1`. The output
noise does not depend on it, and the input-referred noise is not used.

## Reading the spectrum

After `noise`, the current plot is the integrated one (onoise_total), and the spectrum is in the plot
before it. The deck steps back with `setplot previous` and keeps that plot's name, as the loop bench
does for its two AC runs.
