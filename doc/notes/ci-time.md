# CI wall time

`.ci/run` on a clean clone, on this 8-core machine with an empty HOME, took 889 s of wall time and
111 CPU-minutes on commit ec8d631, and 880 s and 109 CPU-minutes on commit e0fa0d2. The sign-off's spec
check takes almost all of it, most of that in the accuracy bench's 93 runs of about 70 s each. On a
2-core machine the same CPU time comes to about 55 minutes, within the 120 that CI allows but above
the 30 that it aims for.

With the core drawn and extracted, and its own configuration signed off beside the macro's, the run
on commit 04b467c took 964 s. The macro's spec check took 933 s of it, and the core's whole sign-off
(DRC, LVS, extraction, 27 loop runs and the planted fault) about 25 s. A second run on commit
98f270f, whose changes after 04b467c are in the docs alone, took 1,048 s and gave the same figures.

With the model bench, the decoder's Icarus bench and flow, the compliance bench and four planted
faults, the run on commit d0f3e72 took 1,175 s. The macro's spec check took 963 s and its three
faults 182 s, since each fault reruns only the row that it aims at (the model fault runs the model
bench at three corners, about 2.3 CPU-minutes each). The core's sign-off took about 25 s and the
tests under a second. Its figures equal those of the sign-off run on commit bf1a275 that the README
and the datasheet quote, value for value in `spec/values.csv`.

The accuracy bench was then timed alone, one corner at a time, with `signoff sim signoff/megref.toml
accuracy --corner CORNER --samples 2 -j 1` (nominal and samples 1 and 2, core extracted), alternating
commit 85f72e2 with commit 5272610, which starts every operating point from gmin stepping and shares
the points with equal conditions (see `bench-accuracy-convergence.md`). The other sessions on the
machine kept a load of about 1. Times are wall time from the bench's first deck to its last figure:

| Corner | 85f72e2, three runs | 5272610, three runs | Mean before | Mean after |
|---|---|---|---|---|
| tt | 86, 83, 87 s | 67, 55, 70 s | 85 s | 64 s |
| ss_cold | 63, 76, 59 s | 64, 57, 48 s | 66 s | 56 s |
| ff_hot | 56, 71, 59 s | 47, 46, 58 s | 62 s | 50 s |

A run is about a fifth shorter, 57 s against 71 s on average, and still above the plan's 40 s. Each
of its roughly 20 operating points needs about 300 iterations of gmin stepping, and no start from a
neighbouring point converged. On the same machine earlier in the day, with the load near 0.7, the
nominal tt run of 85f72e2 took 45 s, so the host's own speed moves these times by up to a factor of 2.

With the power-down pin, its three benches (pd, pd_leak, pd_modes), their rows and the planted fault
`idle_hold_on_a`, `.ci/run` on a clean clone of commit 3d42193 with an empty HOME took 1,746 s and
passed. The macro's spec check took 1,515 s and its four faults 190 s, and the core's sign-off about
35 s. Other simulations kept the machine's load near 10 on its 8 cores for most of that run, so the
figure is high. The whole `signoff run signoff/megref.toml` on commit f9e66dd, whose sources equal
those of 3d42193, took 20 min 47 s in the working checkout (spec check 1,074 s, faults 172 s) with
the machine unloaded for its first ten minutes. One nominal run of the accuracy and tc benches at tt
on commit ae3e81f took 77 s for both, two at a time.

A fourth attempt on commit f9e66dd looked for what keeps Newton from converging and found that the
decoder's standard cells take about 70 to 80 % of the conditions deck's time (see the note
"Benches: operating points start from gmin stepping", section Why Newton fails, and where the time
goes). Nothing was changed. The nominal run at tt, `signoff sim signoff/megref.toml accuracy
--corner tt --samples 0 -j 1`, which leaves out the sample rows and runs the accuracy bench once for
func_corners and accuracy_released, was timed alone four times, as the wall time of the whole command, while other simulations
and a sign-off run shared the machine:

| Run | Load average at the start and end | Wall time |
|---|---|---|
| acc_base1 | 12.8 to 13.1 | 55.9 s |
| acc_base2 | 1.9 to 2.5 | 39.9 s |
| acc_base3 | 4.8 to 8.6 | 49.4 s |
| acc_base4 | 8.6 to 11.3 | 56.1 s |

Only the run on a nearly idle machine came under the plan's 40 s, by 0.1 s, so the row stays open.

With the start-up's bias-limited pull-downs, the rows startup_peak, wake_peak and wake_op_start, the
pd bench's second transient and the planted fault `pulldown_width_slip`, `.ci/run` on a clean clone
of commit 172bdb8 with an empty HOME took 1,546 s and passed. The macro's spec check took 1,074 s and
its five faults 439 s, and the core's sign-off about 30 s. `make startup-samples` ran two samples at
a time beside it for its first 28 minutes. The new fault is the longest, because a fault reruns its
row's nine points one after another and each startup run takes about 50 to 70 s. The sign-off run on
commit b66c80d, with other simulations on the machine for its first ten minutes, took 640 s for that
fault alone.

With the distribution and the start-up drawn and extracted, and their own configurations signed off
beside the macro's and the core's, `.ci/run` on a clean clone of commit c32db6e with an empty HOME
passed and took 3,432 s. The macro's spec check took 2,478 s and its five faults 854 s, the core's
sign-off about 80 s, the distribution's and the start-up's about 15 s each, and the tests under a
second. The run shared the machine with two other simulation jobs for its whole length, five to six
cores of the eight, with the load average between 10 and 12.6, so it does not show whether an
unloaded run stays within the 30 minutes that CI aims for. An unloaded run on this commit was not
made.

A second `.ci/run` on a clean clone of commit ba04af1, whose change after c32db6e is in this note
alone, passed and took 2,320 s. The macro's spec check took 1,562 s and its faults 715 s. One other
simulation job held two cores throughout, and the load average was 9 to 10.5 during the spec check.
It is still above the 30 minutes that CI aims for, and an unloaded run was not made. The faults are
the longest part after the spec check, because each fault reruns its row's points one after another.
