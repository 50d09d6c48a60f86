# Power was not measured, and the checkerboard ran twice

The checkerboard bench computed power_mw with a .meas param line. ngspice in batch mode ran the whole transient a
second time after the control block, and in that second pass the param line failed, so signoff read no power figure
and the run took twice its CPU time (1,166 s). The averages and the power figure are now taken by meas and let inside
the control block, and the deck simulates once.
