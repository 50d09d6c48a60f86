# 1-to-0 write failed at fs with the first-cut cell

With the first-cut sizes (N4 0.84 um, N1 0.42 um, P1 0.42/0.15 um) the 1-to-0 write did not complete at fs, 1.62 V,
0 C. N4 can lift B only to about vdd minus its threshold, and Inv-A's trip point at fs (0.88 V) sat above that level.

Fix: the trip point was lowered and the write strengthened. N1 went to 1.5 um, P1's length to 0.3 um, and N4 to
1.26 um. The write bench now settles in 0.70 ns at fs (nominal), and the write_mc bench gives a mean plus three sigma
of 1.07 ns at fs and 1.08 ns at ss (30 samples each, schematic, `signoff sim` runs before the stage-1 CI run). The
WZ energy ratio stayed at 0.117 (wz_energy, tt, same runs). The stage-1 CI run gave 0.96 ns at ss and 0.113.
