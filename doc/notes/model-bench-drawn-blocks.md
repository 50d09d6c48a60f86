# Model bench on the schematic array and three-column piece

The model bench is a command bench, and signoff hands such a bench the extracted netlists of only the cells that its
`cell` list names. After stage 4 that list still named the column alone, so model/run.py filled in the array and the
three-column piece from spice/array.spice and spice/column3.spice: sixteen and three extracted columns with no
coupling between them. The codes run (the slice's fixture over eight codes) missed the neighbours' bitlines, and the
whole-macro read missed the drawn array's coupling and straps, while every deck bench simulated the drawn blocks.
Found by reading the model bench's deck at tt (`signoff sim signoff/swdr16x16.toml model --corner tt` on commit
ba77e86), which held `.subckt column3` and `.subckt array` from the schematics.

Fix: the bench lists column3 and array. The deck then named probes inside the three-column piece
(xcol.xcol1.xcell0.a) that its extraction holds flat (xcol1_xcell0_a), and ngspice stopped on an .ic of a
missing node; model/run.py now maps a probe to the longest flat name that the netlist holds, as signoff does for a
deck.

Effect at tt (same command, before and after): the fitted differential fell by 13 to 14 % (code 0 111.6 -> 96.8 mV,
code 1 226.9 -> 195.7 mV, code 7 1,046 -> 911 mV), the whole-macro read's access rose from 2.368 to 2.373 ns, the fit
residual moved from 0.115 to 0.110 steps, and the sequencer still picks code 1. The bench takes 189 s of CPU at tt
against 153 s. The five corners' fits in model/params/ are regenerated from it (make model-params).
