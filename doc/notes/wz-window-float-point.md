# WZ window where the bitlines float

The row wz_window was measured at the control block, from 50 % of WZ to 50 % of pch_b. Coupling from WZ into a
read bitline starts as soon as WZ moves, and the bitlines float only once pch_b passes vdd - |Vtp| of the precharge
PMOS. At ff, 1.98 V, 0 C and low RC the pattern bench gave 85.9 ps at half supply against the row's 100 ps.

We now take the gap where it acts. A WZ line moves while it lies between 10 % and 90 % of the supply, and the read
window runs from pch_b rising through vdd - |Vtp| to its fall back through that level. |Vtp| comes from a
diode-connected copy of the precharge PMOS (W 1, L 0.15) at 100 nA W/L in the pattern deck, so it follows the
corner: 0.45 V at ff and 85 C, 0.64 V at ff and 0 C, 0.78 V at ss. The extraction holds no resistance, so every
column's WZ is one node and every precharge gate sits on the array's pch_b. The return to the read enable (pch_far)
lags it by about 10 ps and is not used.

## Before the fix

Pattern bench, nominal, extracted column, commit 9f507df (deck change only):

| Corner | Half supply at the control block | Where it acts | Read access |
|---|---|---|---|
| ff, 1.98 V, 0 C, RC low | 85.9 ps | 75.7 ps | 1.603 ns |
| ff | 102.6 ps | 117.9 ps | 1.731 ns |
| ss | 169.9 ps | 88.5 ps | 3.196 ns |

The read start was a fixed chain of four long-channel stages after ck, two after the write path's ck_late. It
tracks the write path's short-channel gates, its heavily loaded WZ enable and the WZ line only at some corners, so
the float point came 75.7 ps after WZ reached 10 % at the fast cold corner and 88.5 ps after at ss.

## Fix

The precharge release now waits for `wz_ok` from a replica of a column's WZ fall inside read_ctrl: a copy of the
write pulse gate on a copy of ck_late, a half-size write pulse driver with half a predecoder's gate load, a copy of
the WZ enable gate, a quarter-size enable driver with the gate load of four WZ drivers, a copy of the WZ driver
(data held at 1), and a line with the junctions of sixteen cells and the column's extracted WZ wiring (24.6 fF, in
control_wires). An inverter detects the replica's fall, and a new series NMOS and parallel PMOS in the pch gate hold
the precharge on until it has. pch_b holds the replica low through the window, as wwl_any holds WZ in the write.

Delaying the read at ss moved the end of the window onto the WZ restore: with the replica alone the pattern at ss
gave -9.5 ps, with WZ of column 15 restoring 10 ps before pch_b fell (commit 6664893). In a write, wz_en is therefore
held until the far end of pch_b has fallen, so WZ is never restored while the bitlines float. The hold is gated by
we_q, because a read alone must not enable WZ.

## After the fix

Pattern bench, nominal, extracted column, commit 1327405:

| Corner | Where it acts | Read access |
|---|---|---|
| ff, 1.98 V, 0 C, RC low | 162.8 ps | 1.712 ns |
| ss | 216.8 ps | 3.397 ns |
| ff | 190.9 ps | 1.829 ns |

The least gap is now on the opening side at every corner run. The read is slower by 201 ps at ss (3.397 ns, under
the 3.5 ns of the specification, with 103 ps to spare), by 98 ps at ff and by 109 ps at the fast cold corner. Write
bench at ff and ss (1327405): every write row met, wz_after_wwl 553.6 ps and 1118.1 ps, because the third input of
the WZ enable gate delays the restore. Column slice, nominal (1327405): pch_rwl_margin 44.3 ps at ff and 153.7 ps at
ss, differential 134.9 mV and 209.7 mV, no read error.
