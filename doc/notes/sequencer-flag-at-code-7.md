# Sequencer ends on code 7 without its flag

The sequencer raised `flag` only where code 7 itself passed or no code passed. Where code 6 was the first to pass, the
guard step latched 7 and left the flag low, so a die with no trim headroom left was not marked. The bench's own
expected pick (in `tb/sequencer_tb.sv` and in `tb/run_sequencer.py`) made the same choice, so the existing case with
code 6 first (`tests/cases/model_code6_first.txt`) passed with the flag low.

The sequencer now raises the flag whenever the latched code is 7, and both expected picks, the trim search's pick and
the case tables follow. A new case, `tests/cases/model_only6.txt`, passes at code 6 alone (46 mV, against 44 mV at
codes 5 and 7). On the earlier RTL (commit 4b0c35d) the sequencer bench gave code 7 with the flag low on it and on
model_code6_first, two failures against the new expected pick. On the new RTL it gives code 7 with the flag on both,
and 0 failures over the five fits and the eight cases.

The planted fault that drops the guard step still applies and still keeps the flag at 7. It picks codes 0, 2, 3 and 6
in place of 1, 3, 4 and 7 on the fits and cases, and the bench counts 13 failures.
