# Pattern at ff with a finer time step reads wrong bits

The pattern bench steps at 50 ps in CI and reads back with 0 errors at every corner. Run at ff with a 25 ps step
(`signoff sim` of a copy of benches/pattern.sp, once with the stimulus at the pin limits and once with the earlier
half-period stimulus), it reads 16 bits wrong with either stimulus. Every wrong bit reads 1 where the word holds 0.

- Cycle 5 writes 0x5555 to word 5 and reads word 15 (0xF0F0): bits 0, 2, 8 and 10 are wrong.
- Cycle 7 writes 0xAAAA to word 5 and reads word 0 (0x0F0F): bits 5, 7, 13 and 15 are wrong.
- Cycle 10 writes 0xFFFF to word 0 and reads word 10 (0x0000): bits 4 to 7 and 12 to 15 are wrong.

Each wrong bit is a read of a 0 in a column whose WZ falls in the same cycle for a written 1, and no other bit is
wrong. A diagnostic run of the same pattern at ff and 25 ps that saved word 10's cells in columns 0 and 4 shows the
cycle-9 write of 0 completing in both (A falls at 47.05 ns), so the cells hold 0 and the read itself fails. In that
run WZ reaches 10 % of the supply 0.89 ns after clk, and pch_b at the control block rises through half supply at
0.94 ns, so the WZ edge ends before the precharge lets go at the control block. The bitlines were not saved, and the
cause is not found yet. C(wz, rblb) is 1.62 fF, because N4 lies under the rblb track, and a read of 0 needs rblb to
stay high, so coupling from WZ into rblb, or bounce of vss and vddwz when many WZ drivers switch together, are the
first suspects.

The column slice does not show it. Run at ff with its aggressor moved onto the read of a 0 (cycle 2 writes a 1, so WZ
falls beside the read of word 2), nominal and at 20 ps, it reads both words correctly with 183 mV of differential.
The slice switches one column's WZ, the pattern sixteen.

The item is on the open list (pattern_ff_fine_step). The next step is a pattern run at ff and 25 ps that saves rbl,
rblb and sae of one failing column, then a slice whose aggressor writes sixteen columns at once.
