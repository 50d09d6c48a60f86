# Sense amplifier hysteresis and offset

The first sense amplifier fed a NAND SR latch straight from the StrongARM outputs. The latch loaded the two outputs
unequally, depending on the bit it held, and the sa_offset bench showed 46 mV of hysteresis. Two equal inverters now
sit between the StrongARM and a NOR SR latch.

With the input common mode at the precharged bitline, near vdd, the input pair ran in triode, so the latch NMOS
mismatch reached the input almost one to one and the offset sigma was 28 to 30 mV. A weak tail (1/0.3 um) keeps the
pair saturated, and the pair and latch were widened. The sigma was then 9.6 to 11.0 mV over the five corners
(sa_offset with inputs driven through 2 kOhm, 30 samples each, schematic, stage-1 CI run).

Too small reset devices also left the outputs unrestored before the next strobe, which showed as 17 to 260 mV of
apparent hysteresis. The reset devices were enlarged and the bench strobe lengthened to 0.95 ns.
