# Benches: netlist elaboration time

The first command-bench runs spent about 22 s reading the netlist before the first operating point,
and the time grew faster than the device count (one trim network 3.5 s, four of them 73 s). With
`set ngbehavior=hsa` in `.spiceinit`, as the sign-off's own decks run, the whole macro reads in
3 s. The command benches now write that `.spiceinit` into their run folder, and use KLU, which
saves about a sixth of each operating point.

Times are wall time of single ngspice runs of the accuracy bench's decks on this machine.
