# Start-up: late engagement at zero current

The first start-up relied on the trickle alone to give the comparator a defined state at zero
core current. At ss, -40 C and 1.62 V it did not engage until 13.5 us into the 10 us ramp, and the
branch current settled at 16 us. The trickle of about 4 nA charges the sense emitter (about 90 fF)
at some 50 mV/us, and the lvt nMOS pair cannot decide until that emitter is near 0.35 V, because
with node a at 0 V the tail is in triode and both input devices carry only picoamps.

An absolute hold was added. A lvt nMOS on node a fights a pull-up of the same few nA as the
trickle, and while node a is below about 0.4 V its output (idle) pulls the comparator output low,
which engages the pull-downs. In normal operation node a is at 0.55 V or more, so idle sits within
1 mV of vss and the release point is still set by the comparator alone. With the hold, every
corner and code tried settles by 10.3 us, and the cold case engages at 7 us (vdd near 1.1 V).

Figures are from the schematic, in hand transient decks of the core and start-up with ideal resistors for the trim network (not committed).
