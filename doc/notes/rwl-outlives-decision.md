# Read wordline held long after the decision

At tt sae fired at 2.539 ns but RWL fell only at 3.133 ns. The read pulse ended on done_b, and its fall still had to
pass the predecoder, the row NAND and the RWL driver. The low bitline went down to 0.14 V, and the selected cell's
high node dipped to 1.74 V (CI run of the stage-1 schematic).

RWL now ends from sae directly. The same read_enable NAND that holds the RWL drivers until the precharge lets go
raises their inhibit once sae is high, so RWL falls about 300 ps after sae (2.839 ns against sae at 2.543 ns, tt,
nominal slice, schematic). The slice bench prints the dip of the selected cell's high node (cell_dip_mv).
