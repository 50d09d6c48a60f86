# Whole-macro runs need 3.7 GB each

With the first trim fix in place, seven whole-macro runs started at once (pattern at five corners, checkerboard and
fast, 8 cores) and the kernel killed two of them for want of memory. A short run of the pattern deck at tt peaked at
4.68 GB resident (`/usr/bin/time -v`, 0.5 ns of transient). A deck of 200 lone nfet_01v8 devices takes 217 MB, so
the cost is about 1 MB for each device. The macro has about 4,100 devices and its testbench another 570.

`make signoff` runs signoff with four cores, which keeps four whole-macro runs within 24 GB. Our own budget of 2 GB
for each whole-macro run is not met and stays on the open list.

## Three attempts, and why the budget is out of reach

1. Compatibility mode. Decks of 0, 200, 400 and 1,000 nfet_01v8 devices behind signoff's own header (the kit's
   continuous models at tt, `ng_nomodcheck`) and a `.op`, peak resident set by `/usr/bin/time`: 18.5, 171, 324 and
   781 MB with `ngbehavior=hsa` or `hs`, and 213 and 407 MB for 200 and 400 devices with `a` or `ps`. signoff
   already sets `hsa`, the cheapest of the four: 0.76 MB a device, linear in the count.
2. Shared sizes. 400 devices of one size (0.42/0.15 um) and 400 of 400 different sizes both took 324 MB, so ngspice
   does not share a model card between instances of one size, and fewer distinct sizes in the macro would save
   nothing. The kit's nfet_01v8 is a subcircuit whose model cards hold expressions of the instance's W, L, nf and
   mult (the drain and source sheet resistance and the mismatch terms), which we take to be why each instance gets
   cards of its own.
3. Solver. KLU, which signoff's header selects, against the default SPARSE solver on the whole macro: the same
   peak (the machine's tool notes record 3.6 GB for both). In the March replay at ss (`make march`) each whole-macro
   run peaked at 3.70 GB (VmHWM of the running ngspice, read while both codes ran), and the largest process of the
   CI run of commit fc5f527 peaked at 3.70 GB under `/usr/bin/time -v`.

At 0.76 MB a device, 2 GB holds about 2,600 devices. The array's 256 cells of 8 devices alone take 1.56 GB, and the
periphery (16 sense amplifiers, precharges and write drivers, the 32 word-line drivers, decoders, control and
registers) another 2,000 devices, with 570 in the testbench's pin drivers and rdata flops. Meeting the budget would
take a macro without most of its periphery or a simulator other than ngspice, so the row stays open and unmet with
its best figure, 3.70 GB a whole-macro run.
