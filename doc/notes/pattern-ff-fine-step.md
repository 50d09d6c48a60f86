# Whole-macro reads at ff: sae before RWL

The pattern bench steps at 50 ps in CI and reads back with 0 errors at every corner. Run at ff with a 25 ps step
(`signoff sim` of a copy of benches/pattern.sp, once with the stimulus at the pin limits and once with the earlier
half-period stimulus), it reads 16 bits wrong with either stimulus. Every wrong bit reads 1 where the word holds 0,
and each lies in a column whose WZ falls in the same cycle for a written 1.

- Cycle 5 writes 0x5555 to word 5 and reads word 15 (0xF0F0): bits 0, 2, 8 and 10 are wrong.
- Cycle 7 writes 0xAAAA to word 5 and reads word 0 (0x0F0F): bits 5, 7, 13 and 15 are wrong.
- Cycle 10 writes 0xFFFF to word 0 and reads word 10 (0x0000): bits 4 to 7 and 12 to 15 are wrong.

A diagnostic run of the same pattern (ff, 25 ps) that saved word 10's cells shows the write of 0 completing, so the
cells hold their data. A second one saved the read path of cycle 10, times after clk at the pin:

| Net | 50 % crossing |
|---|---|
| pch_b at the control block | 942 ps |
| pch_b far end (pch_far) | 950 ps |
| RWL drivers' inhibit (rwl_off) falls | 1135 ps |
| sae | 1251 ps |
| RWL of word 10, far end | 1303 ps |

sae fires about 50 ps before RWL reaches half supply, so the sense amplifiers decide on bitlines that have not moved
(rbl 2.066 V and rblb 2.045 V at sae in column 4). The 20 mV that decides the bit comes from the earlier WZ fall
coupling into rblb. At 50 ps the same run happens to resolve the other way.

The cause is the inhibit line of the sixteen RWL drivers. read_enable drives 72 um of gate on rwl_off, and its fall
takes 185 ps after pch_far, while the replica wordline starts from pch_far directly. The column slice, on which the
trim search, the model fit and the rows bitline_diff, trim_guard, pch_rwl_margin and slice_read rest, loads rwl_off
with its own two drivers only, so it shows RWL well ahead of sae. With the other fourteen drivers' inhibit gates added
to the slice as wide devices (21 um NMOS and 42 um PMOS), nominal runs gave:

| read_enable sizing (M5/M6, M3/M4, M1/M2, um) | dv at code 1, ff | dv at code 1, tt | pch_rwl_margin, ff |
|---|---|---|---|
| 2, 4, 1.26/0.64 (as built) | -1.3 mV | -2.7 mV | 194 ps |
| 8, 8, 2.52/1.26 | 135 mV | 185 mV | 41 ps |
| 16, 12, 4/2 | 221 mV | 265 mV | -11 ps |

The first line means that the macro as built read with almost no differential at the trimmed code, and that the
figures CI printed for the slice rows did not hold for the whole macro. The third line shows the trade of a stronger
inhibit driver: the NAND's threshold falls with its pull-up and pull-down ratio, and RWL then rises before the far end
of pch_b is high. Two more sizings at ff (M5/M6 of 9 and 10 um with 8 um pull-ups) gave 154 mV with 31 ps and 169 mV
with 24 ps.

read_enable now has 8 um pull-downs and pull-ups and a sae inverter of 2.52/1.26 um (the second line), and the slice
loads rwl_off with the fourteen other drivers' inhibit gates. With mismatch at ff (30 samples) the least differential
at code 1 is 125 mV and the least pch_rwl_margin 39 ps. Code 0 still passes the 45 mV rule at every corner (68 mV at ff
to 89 mV at ss, nominal), so every corner keeps code 1 and trim/codes.spice is unchanged.

The slice's aggressor was also on the wrong bitline: its written 1 fell beside the read of a 1, while WZ couples into
rblb (1.62 fF, against 0.055 fF into rbl), which must stay high on the read of a 0. The slice now writes a 1 during both
reads.
