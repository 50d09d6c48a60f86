# CI over its CPU target after the array was drawn

Our target for `.ci/run` is 2 hours (7,200 s) of user CPU. The clean-clone run of commit e260601 took 9,154 s, after
stage 4 put the slice between drawn neighbours and let the model bench read twice at every code.

## Where the time goes

`signoff sim` of each bench at one corner (commit ba77e86, 8 cores, one bench at a time, at times beside up to three
single-thread runs of the attempts below), user CPU of the command:

| bench | runs at the corner | CPU at the corner (s) | corners in CI | CI share (s, about) |
|---|---|---|---|---|
| slice | 30 samples | 683 (tt) | 5 | 3,400 |
| model (and the trim-swap fault, which runs it again) | 1 | 153 (tt); 189 once it held the drawn blocks | 5 + 5 | 1,900 |
| pattern (whole macro, 12 cycles) | 1 | 229 (tt) | 5 | 1,150 |
| write_mc | 30 samples | 506 (ss) | 2 | 1,000 |
| array (swdr_core) | 1, two runs | 139 (tt) | 5 | 700 |
| sa_offset | 30 samples | 71 (tt) | 5 | 350 |
| decoder | 1 | 67 (tt) | 5 | 330 |
| checkerboard (whole macro, 18 cycles) | 1 | 270 (tt) | 1 | 270 |
| snm | 40 samples | 44 (tt) | 5 | 220 |
| wz_coupling | 1 | 43 (tt) | 5 | 220 |
| fast (whole macro at 300 MHz) | 1 | 174 (tt) | 1 | 170 |
| write, and the WWL fault, which runs it again | 1 | 27 (tt) | 5 + 5 | 270 |
| pins | 1 | 24 (tt) | 5 | 120 |
| replica (swdr_core) | 1 | 17 (tt) | 5 | 85 |
| wz_energy | 1 | 27 (tt) | 1 | 27 |

The rows of the specification fix the slice's 30 samples at five corners, the design review asks for both neighbour
patterns in each sample (P2) and for the trim-swap fault at every corner (R9), and the whole-macro benches carry
the function, access, power and 300 MHz rows. A slice sample spends about 18 of its 22 s in three transients of
12, 12 and 9.5 ns on 5,714 equations, each step capped at 20 ps; loading the kit takes about 1.5 s.

## Attempts

1. The slice at a longer step (one sample, tt, mismatch seed 1, each run on a core of its own, with signoff's start-up file).
   Against a 5 ps run (176.52 mV same-data differential, 187.97 mV opposite, 519.53 mV at code 4, 102.15 ps margin),
   the present 20 ps cap is within 0.9 mV and 1.1 ps in 22.0 s. A 40 ps cap took 15.1 s and read 164.95 mV
   (11.6 mV low); an 80 ps cap took 15.6 s and read the opposite pattern 14.4 mV high. Control by truncation error
   alone (trtol 1 with a 50 or 100 ps cap) was within 0.8 mV but took 28.0 and 28.9 s; trtol 2 with a 200 ps cap took
   23.8 s. ngspice's device bypass took 23.3 s and the gear method 27.7 s. Nothing was adopted: no setting is both
   faster and as close to the 5 ps run.
2. write_mc by truncation-error control (trtol 1, cap 200 ps), three mismatch seeds at ss and at fs, against 5 ps and
   the present 20 ps cap. The 20 ps cap stays within 2.8 ps of the 5 ps settle times; truncation-error control read
   the fs seed-3 settle 93 ps short (0.869 against 0.962 ns), 20 ps short at fs seed 23 and 18 ps long at fs seed 11,
   and took from 17 % more to 22 % less CPU than the 20 ps cap (six runs at a time on the machine). Not adopted.
3. The array bench, whose row counts errors only, at a 50 ps cap like the whole-macro benches, and by
   truncation-error control (trtol 1, cap 200 ps), at tt: 0 errors in 114 and 117 s against 136 s at the 20 ps
   cap, each on a core of its own. The saving, about 100 s over five corners, was not adopted: a 50 ps step once
   hid a read failure in the whole macro (pattern-ff-fine-step.md), and the array bench is the one that reads the
   drawn array on its own.

The model bench grew by about 36 s a run when it was given the drawn array and three-column piece
(model-bench-drawn-blocks.md), about 360 s over the ten runs of CI. The clean-clone CI run of commit 17a7bf7, with
nothing else on the machine, took 10,377 s of user CPU in 57.1 minutes (9,154 s for commit e260601 before that change,
in a run that shared its first 13 minutes with `make crossings`). A run of commit 3fc5c4e, with the same benches and
figures, took 11,444 s in 62.0 minutes: runs of the same benches differ by about 10 %.

## Result

The target stays on the open list as out of reach with the rows and the review's runs as they stand: the slice, the
model bench with its fault run, the pattern and write_mc alone take about 7,450 s. Splitting the model bench so that
the fault's run skips the whole-macro read was not tried: the read is compared with the fit of the same corner, so the
codes and energy runs (about 70 s) would run in both benches, and by the tt timings the net saving would be about 140
s of CI.
