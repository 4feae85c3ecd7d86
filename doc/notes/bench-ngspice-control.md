# Benches: ngspice control-language traps

Three things in the control language gave wrong figures without an error.

- `>` inside a `let` expression is not a comparison. The start-up bench's first t99 came out as
  1e-15 s because `abs(i - final) > limit` evaluated to the difference itself. Use `gt` and `lt` in
  expressions, and in `if` and `while` too, so that every comparison reads the same.
- `{vdd}` is not substituted inside `.control`. The trim bench's first run drove every trim pin to
  0 V. Read the supply from the source instead (`@vsup[dc]`) or from a node voltage.
- A vector first made after an analysis lives in that analysis' plot and is gone after the next one.
  Every vector that a loop keeps is made before the first analysis.

A fourth came up in the pd bench's check of the start from the operating point in power-down.

- `if` joins the words of its condition before it parses them, so `(time lt op_fall)` inside an `if`
  becomes the vector name `timeltop_fall`. ngspice prints only a warning from checkvalid and takes
  the condition as false, so a check written that way passes whatever the waveform. Compute the
  value with `let` first and compare a plain scalar in the `if`. The sign-off failed the first run
  on the warning, with no figure for any pd row, in a `signoff sim` run at tt. A deck of one source,
  a resistor and a capacitor shows the same with ngspice-45, with `fall` as well as `op_fall`.
