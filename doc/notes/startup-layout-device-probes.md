# Start-up layout: macro benches that read start-up transistors by name

Two benches of the macro read a start-up transistor by its schematic name:

| Bench | Probe | Figure |
|---|---|---|
| startup | `@m.xdut.xbody.xstartup.xpg.msky130_fd_pr__nfet_01v8[id]`, saved and read | `startup_peak_ua`, which no row judges |
| pd_leak | `@m.xdut.xbody.xstartup.xhg.msky130_fd_pr__pfet_01v8[id]` and `[ibd]` | `hold_leak_na`, row pd_hold_leak |

Once `signoff/megref.toml` gives the start-up its layout, the macro simulates the extracted
netlist, whose devices are numbered by Magic (X0, X1 and so on), so neither probe exists. ngspice
reports an error, and the sign-off voids the whole run. Every row of those two benches then reads
"not measured": startup, startup_state and startup_peak, and pd_output, pd_dc_current,
pd_hold_leak and pd_leak_released. For the same reason the faults `pulldown_width_slip` and
`idle_hold_on_a` can't be caught, because their rows already fail without the patch. Net names
are kept, so the pd bench's probes of engage and compare worked, and that bench ran clean at tt.
The other benches that read engage (pd_modes, line, trim, loop, compliance) were not run.

The benches were left unchanged in the work that drew the start-up. Each needs its device probe
replaced, for example by a current that the extracted start-up still exposes, or its figure moved to
the start-up's own configuration. The startup_block bench there already reads the whole current
that the released start-up draws from vgp, the off pull-up's leakage included (at most 0.0039 nA,
ff_hot and 85 °C).

Every other figure was still printed in the voided runs. The table below gives the rows' figures
from `signoff sim signoff/megref.toml BENCH --corner CORNER` on commit 4a4f20f, with the core and
the start-up extracted and the other blocks from their schematics. The first column is as printed
in the voided runs, the second from a copy of that commit in which only the two probe lines were
removed. That copy is not part of the project. The fault runs applied each patch and rebuilt the
layout first, and `signoff extract` matched each patched drawing.

| Bench, corner | Figure | Voided run | Scratch copy, row |
|---|---|---|---|
| startup, tt | t99, peak over settled | 11.17 to 11.73 µs, 1.12 to 1.23 | met: 11.73 µs, 1.23 |
| startup, ss_cold, −40 °C | t99, peak over settled | 12.20 µs, 1.27 | met: 12.20 µs, 1.27 |
| startup, ff_hot, −40 °C | t99, peak over settled | 11.03 µs, 1.21 | met: 11.03 µs, 1.21 |
| pd, tt | entry, supply in power-down, wake, peak over settled | not voided | met: 0.25 µs, 0.0045 µA, 5.0 µs, 1.39 |
| pd_leak, tt | supply at the operating point in power-down | 0.0007 to 0.0038 µA | met: 0.0038 µA |
| pd_leak, tt, fault `idle_hold_on_a` | the same | 9.6 to 52 µA | missed at all 3 temperatures |
| startup, tt, fault `pulldown_width_slip` | peak over settled | 2.99 to 3.75 | missed at all 3 temperatures |

The state error after the ramp stayed below 0.0001 % in every startup run.

## Fix

Both probes were removed on commit 6b92980. The startup bench no longer saves the pull-down's drain
current, since no row judged `startup_peak_ua`, and the peak rows read the outputs alone. The off
pull-up's leakage moved from the macro's pd_leak bench to the drawn start-up's own configuration,
where the startup_block bench reads the whole current that the released start-up draws from vgp
(row startup_hold_leak, at most 1 nA). In `signoff run signoff/startup.toml` on commit 6b92980 that
current was at most 0.0039 nA (ff_hot, 85 °C), and the start-up's own row startup_block kept a
margin of 1.71 (ss_cold, −40 °C).
