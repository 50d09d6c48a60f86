# Multi-finger devices fall into broken model bins

Several wide devices were first drawn with nf = 2 or 4. In this kit's models some of those sizes select bins that
misbehave: a pfet_01v8 of W = 6.72 um, nf = 4 carried 0.16 mA where the same width at nf = 1 carries 1.29 mA, and an
nfet_01v8 of W = 3.36 um, nf = 4 stopped ngspice at ss with negative Pclm and Drout. The first clock buffer took
1.16 ns to rise, and any ss run that held read_ctrl failed.

Fix: every device of the macro is drawn with nf = 1. A size that needs fingers in the layout must be checked at all
five corners against its single-finger current before it is used.
