# Benches: wrdata after a series of operating points

The trim bench keeps every code's currents in vectors that it fills after each `op`. Writing them with
`wrdata` and `wr_singlescale` failed with "Error: Option 'singlescale' not possible" and wrote no
file, because an operating-point plot has no scale of the vectors' length. The sign-off reads any
`Error` line as a failed run. The bench now opens a plot of its own with `setplot new`, makes the code
its scale with `setscale`, and writes from there, after every figure has been printed.

Found in a hand deck of a resistor and a source, run with ngspice on this machine.
