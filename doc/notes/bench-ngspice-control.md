# Benches: ngspice control-language traps

Three things in the control language gave wrong figures without an error.

- `>` inside a `let` expression is not a comparison. The start-up bench's first t99 came out as
  1e-15 s because `abs(i - final) > limit` evaluated to the difference itself. Use `gt` and `lt` in
  expressions, and in `if` and `while` too, so that every comparison reads the same.
- `{vdd}` is not substituted inside `.control`. The trim bench's first run drove every trim pin to
  0 V. Read the supply from the source instead (`@vsup[dc]`) or from a node voltage.
- A vector first made after an analysis lives in that analysis' plot and is gone after the next one.
  Every vector that a loop keeps is made before the first analysis.
