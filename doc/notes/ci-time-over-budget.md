# CI over its CPU budget after the column was drawn

The first clean-clone CI run with the extracted column (commit 7d09ac6) took 9,773 s of user CPU, over the two hours
that CI allows. The mismatch benches held most of it: write_mc took 31 s a sample and sa_offset 13 s, at a 10 ps
step, and the decoder 163 s a corner.

The KLU solver was already in use. write and write_mc now step at 20 ps and the decoder at 25 ps, which moved their
figures by less than 1 % at tt or ss (`signoff sim` with both steps). sa_offset steps at 20 ps and ramps over 60
cycles each way instead of 100, which moved its least and greatest offsets over four samples at tt by up to 0.8 mV,
about one step of the ramp at the amplifier's input. The decoder failed with "timestep too small" at its last time point with a 20 ps step, so it
uses 25 ps. The next clean-clone CI run took 6,989 s (1.94 hours).
