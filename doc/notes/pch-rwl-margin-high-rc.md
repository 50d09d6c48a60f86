# RWL close behind the far precharge at high wire resistance

`make crossings` on commit f56a8fd, the first crossing run after read_enable was resized, missed one row: at
ff_rc_high (ff, 1.98 V, 85 C, high resistance and capacitance) pch_rwl_margin was 28.8 ps at sample 13 against its
30 ps, with 30 mismatch samples. Every other row held at every crossing, and the same crossing had given 36.5 ps
before the resize. (The script also counted that run as failed, because signoff sim exits non-zero on a missed row;
crossings/run.py now keeps such a run's rows.)

## Cause

The NAND in read_enable releases the RWL drivers' inhibit when pch_far, the far end of pch_b, crosses its switching
point, about half supply. The row holds RWL at 10 % to be at least 30 ps after pch_far reaches 90 %. pch_far comes
through about 190 um of metal 1, lumped as one resistor, into the wire's 15 fF and the NAND's own gates, 8 um of PMOS
and 8 um of NMOS. At high resistance that RC adds to the far end's 50-to-90 % time, while the path from the switching
point to RWL stays the same, so the margin shrinks: nominal runs gave 41.1 ps at ff and 31.8 ps at ff_rc_high.

## Attempts (nominal column slice with the extracted column, `signoff sim` of the crossings' configuration)

| Change | ff: dv, margin | ff_rc_high: dv, margin | Other |
|---|---|---|---|
| as built: M3 8, M5 8 um | 134.9 mV, 41.1 ps | 145.3 mV, 31.8 ps | |
| pch_b driver M51 6.72 to 10.08 um | 153.3 mV, 81.1 ps | 159.6 mV, 68.8 ps | wz_window at ff 79.8 ps against 100 ps (pattern) |
| M3 8 to 12 um (higher switching point) | 126.0 mV, 41.5 ps | 133.7 mV, 30.0 ps | more load on pch_far |
| M3 8 to 16 um | 116.8 mV, 39.3 ps | 124.1 mV, 29.3 ps | |
| M5 8 to 6 um | 109.3 mV, 60.3 ps | 116.5 mV, 51.3 ps | RWL 10 ps later costs 26 mV at ff |
| M3 5 um | 144.2 mV, 41.5 ps | 151.5 mV, 33.2 ps | |
| M3 4 um, M5 7 um | 134.2 mV, 50.1 ps | 141.3 mV, 42.7 ps | ff_hot_low dv 118.0 mV, 4.6 mV below as built |
| M3 4 um, M5 7.5 um (built) | 141.2 mV, 45.8 ps | 147.6 mV, 37.5 ps | ff_hot_low 123.0 mV, tt 185.7 mV, 86.5 ps |

A stronger pch_b driver sharpens pch_far but opens the sensing window earlier, into the WZ edges. A wider M3 raises
the switching point but loads pch_far and delays it. A narrower M5 delays RWL, and at ff each picosecond of RWL costs
about 2.6 mV of differential at sense enable.

## Fix

M3, the PMOS that pch_far drives, from 8 to 4 um: pch_far carries less gate and its edge sharpens, so RWL, sae and
the far precharge all move earlier and the differential grows. M5 from 8 to 7.5 um: the NAND switches a little
higher on pch_far, which turns part of that gain into margin. M3 only pulls off high when pch_far falls; M4 has
already done so when sae fired.

With 30 samples at ff, ff_rc_high and ff_hot_low (`signoff sim ... slice --samples 30` on the crossings'
configuration, extracted column): pch_rwl_margin at least 35.1 ps (ff_rc_high sample 14), bitline differential at
least 112.9 mV (ff_hot_low sample 11, 111.1 mV before), no read error. The pattern at ff read 0 errors with wz_window
102.6 ps (106.1 ps before, in CI of 2921c4a), and a copy of the pattern deck stepped at 25 ps read 0 errors at ff.
