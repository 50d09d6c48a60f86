# Idle current measured inside the last read's restore

The model bench took the macro's idle current from 15 to 16 ns of its read run, 1.7 ns after the last clock fall.
`make model-params` on commit 6b653d2 printed 1,285 uA at ss and 1,012 uA at sf, against 6.9 uA at tt and 31.4 uA
at ff; the datasheet gave only tt and ff. A probe of the same deck at ss (pch_b, sae, rwl_off and both supply
currents saved) showed the last read still at work in that window: pch_b returns low at about 15.2 ns and sae falls
near 16 ns, so the precharge was restoring the bitlines there. The same deck on commit f56a8fd, before the
read_enable change, gave 1,231 uA at ss, so the window, not the change, was at fault.

The window now runs from 19 to 20 ns, 5.7 ns after the last clock fall, in a run 4 ns longer. `signoff sim` of the
model bench then gave 0.91 uA at ss and 1.07 uA at tt; the 6.9 uA at tt had also held part of the restore.
