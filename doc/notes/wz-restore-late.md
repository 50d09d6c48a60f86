# WZ restore late at ss

At ss WZ reached 90 % of vdd only 0.67 ns after wz_en fell, because the WZ driver's inner stages were too weak to
turn the output stage round quickly. The NAND, the inverter and the pull-up (3 um) were upsized, which brought the
restore to 0.44 ns (write bench, ss, schematic, `signoff sim` during stage 1). The upsizing adds about 2 fF to the wz_en line over the sixteen
drivers.
