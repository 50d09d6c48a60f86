# Whole-macro runs need 4.7 GB each

With the first trim fix in place, seven whole-macro runs started at once (pattern at five corners, checkerboard and
fast, 8 cores) and the kernel killed two of them for want of memory. A short run of the pattern deck at tt peaked at
4.68 GB resident (`/usr/bin/time -v`, 0.5 ns of transient). A deck of 200 lone nfet_01v8 devices takes 217 MB, so
the cost is about 1 MB for each device. The kit's nfet_01v8 and pfet_01v8 are subcircuits that hold every size bin
as a model card, with mismatch terms that depend on the instance's W, L and mult. We take that to be why ngspice
builds the cards again for each instance, though the ngspice source was not read to confirm it. The macro has about
4,100 devices and its testbench another 570.

`make signoff` runs signoff with four cores, which keeps four whole-macro runs within 24 GB. Our own budget of
2 GB for each whole-macro run is not met and stays on the open list. At 1 MB a device it would take fewer than 2,000
devices, and the models are the kit's.
