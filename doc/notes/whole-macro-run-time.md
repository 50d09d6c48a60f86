# Whole-macro run time

The first whole-macro run (pattern, 12 cycles at tt, schematic) took 22 minutes of CPU: the operating point needed
dynamic gmin stepping, and a time step limit of 10 ps forced 6,355 time points (530 a cycle). With the limit at 50 ps
the same run takes 1,513 accepted time points (126 a cycle) and 7.2 minutes of CPU, and the read access moves by
25 ps (2.017 against 1.992 ns). The whole-macro benches use the 50 ps limit. Both runs shared the machine with
other simulations, so the CPU times are upper figures.
