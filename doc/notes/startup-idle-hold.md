# Start-up: idle must be held in power-down

The plan's power-down table holds compare at vdd, engage at vss and cuts the start-up's bias
branch, but leaves the idle path alone. In power-down node a falls to vss, so xdd turns off and
the pull-up xdu charges idle towards vdd. xdu's gate (pbias) loses its bias with the branch cut
and drifts up slowly, so idle keeps charging for as long as power-down lasts. Once idle is high,
xdf (w = 0.42 µm, l = 1 µm) pulls compare down against the compare hold and carries the full
current of that hold.

A transient of 20 µs does not show it, because idle charges from picoamps. The pd bench with the
idle hold drawn on node a in place of idle read 7 nA at tt and 27 °C, against 1.5 nA with the hold
in place, and 0.21 µA at 85 °C. The operating point in power-down, which is where a long
power-down ends, drew 9.6 µA at −40 °C, 13 µA at 27 °C and 53 µA at 85 °C (pd_leak bench at tt,
extracted core, `signoff sim` on the sources of commit cf7d930 with the fault applied).

The fix is an nMOS hold on idle with its gate on pd (xhi in `spice/startup.spice`). The bias line
of the comparator and the trickle is also clamped to vss in power-down (xhb), so that the tail and
the trickle stop at once instead of decaying as 1/t. With both, the same operating point at ff_hot
draws 1.2 nA at −40 °C and 20 nA at 85 °C, and the row `pd_dc_current` holds it to 1 µA. The planted fault
`idle_hold_on_a` puts the hold back on node a and is caught by that row.

With the bias line clamped, compare no longer falls on entry even without its own hold, since the
comparator's tail is off. The compare hold of the plan (PD1) is kept, because it is what keeps
xm5 off if the tail or xdf leak.
