# CI wall time

`.ci/run` on a clean clone of commit ec8d631, on this 8-core machine with an empty HOME, took 889 s
(14.8 minutes) of wall time and 111 CPU-minutes. The sign-off's spec check took 876 s of it, most of
it in the accuracy bench's 93 runs of about 70 s each. On a 2-core machine the same CPU time comes to
about 56 minutes, within the 120 that CI allows but above the 30 that it aims for.
