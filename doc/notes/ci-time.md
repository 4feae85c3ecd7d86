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
