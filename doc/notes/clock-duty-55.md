# Pattern at 55 % clock high time

The datasheet allows a clk high time of 45 to 55 % of the period, and every bench drives 45 %. We ran the pattern
bench at 55 % from a copy of its stimulus with only the clock's pulse width changed (2.65 ns high at the source,
2.76 ns at the pin), outside CI, on the circuits of commit 6b653d2 with the extracted column, nominal, 50 ps step.

The duty moves the end of the write only. WWL falls at clk fall and WZ is restored after that, while the read window
(pch_b high at the control block) opens 0.95 ns (ff) to 1.72 ns (ss) after the clk rise and is set by the rise alone.
A longer high time therefore moves each WZ rise later, away from the window that closes before it and towards the
next cycle's window. That is worst where the restore is slowest, at ss, so ss was run first and ff, which holds the
least wz_window gap at 45 %, beside it.

| Run | Errors | Read access | wz_window gap | Least gap from a WZ rise |
|---|---|---|---|---|
| ss, 45 % (the pattern bench as it stands) | 0 of 176 | 3.196 ns | 169.9 ps | 262 ps after the window closes |
| ss, 55 % | 0 of 176 | 3.194 ns | 170.0 ps | 764 ps after the window closes |
| ff, 55 % | 0 of 176 | 1.731 ns | 102.6 ps | 1,671 ps after the window closes |

At both corners the wz_window gap is set by the WZ fall of a written 1 just before the window opens, which does not
move with the duty (102.6 ps at ff is also the CI figure at 45 %). At ss the window closes 4.03 ns after the clk rise
at either duty, and at 55 % WZ of a written 1 crosses half supply 4.80 ns after the rise, 0.2 ns before the next one
and 1.9 ns before the next window opens. That is later than the 4.5 ns budgeted for the restore of every line, but
no read or write in the run was disturbed. The 45 to 55 % range of the datasheet stands.
