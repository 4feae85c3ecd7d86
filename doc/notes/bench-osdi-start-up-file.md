# Benches: the compiled model and .spiceinit

signoff writes the `osdi` lines of `[spice] osdi` into a `.spiceinit` of its own and points
`SPICE_USERINIT_DIR` at it. ngspice reads a `.spiceinit` in the working folder in preference to that
one, so a command bench that writes its own start-up file, as every bench here does for
`ngbehavior=hsa`, loses the compiled model without an error until a deck uses it.

The model bench therefore copies signoff's `osdi` lines into the start-up file of its model deck, and
fails when `megref.osdi` is not among them or the file is missing. Plain decks get the lines from
signoff directly.

Seen with ngspice-45 on this machine, with two folders that each held a `.spiceinit` that echoed its
own name.
