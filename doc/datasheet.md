# SWDR 16x16 two-port register file

The SWDR 16x16 is a 16-word by 16-bit register file hard macro for SKY130 with one write port and one read port. Both
ports act in every cycle at 200 MHz. Each bit is an SWDR cell, whose single write bitline (WZ) stays high for a
written 0, so words that are mostly zeros cost little write energy. Read timing is set by a 3-bit trim code on pins,
and a test-mode sequencer picks the code on the macro's model. Every device is a `sky130_fd_pr__nfet_01v8` or
`pfet_01v8`.

## Pins

| Pin | Dir | Width | Function |
|---|---|---|---|
| clk | in | 1 | rising edge starts one read and one write; high time 45 to 55 % of the period |
| we, waddr | in | 1, 4 | write enable and word, registered at clk rise |
| wdata | in | 16 | write data, registered at clk rise |
| re, raddr | in | 1, 4 | read enable and word, registered at clk rise |
| rdata | out | 16 | read data, valid at most 3.5 ns after clk rise with the clk drive and load given under Pin timing, held until the next read |
| trim | in | 3 | sense-timing code, static, 0 the fastest |
| vdd, vss | supply | | core supply and ground |
| vddwz | supply | | WZ driver supply, tied to vdd on the chip |

## Operation

Every input except trim is registered at the rising edge of clk. In the same cycle the macro writes wdata into word
waddr when we is high and reads word raddr onto rdata when re is high. With re low, rdata holds the last word read.

```
          ____________              ____________
clk   ___|            |____________|            |_______
        :<-->:<-->:
        setup hold
inputs XX====XXXXXXXXXXXXXXXXXXXXXXX====XXXXXXXXXXXXXXXX
        :
        :<------ read access ------>:
rdata  ==== old word ===============X=== new word =======
```

A written 1 pulls WZ low in the first part of the cycle and WZ returns high after the write wordline has closed. A
written 0 leaves WZ high and the cell flips through its write device while its tail is off. The read releases the
precharge after WZ has settled, a replica bitline loaded by the trim code times the sense amplifiers, and rdata
follows.

A read and a write of the same word in one cycle are not allowed. The macro does not arbitrate between its ports, so
the stored word and rdata are undefined after such a cycle (the model drives both to X). The test-mode sequencer never
issues one. In one run at ss (`make march`, commit 0f62c09, schematic macro with the extracted array) all sixteen
such reads returned the word being written, but no part of the macro is designed to make that so.

## Operating range

| Parameter | Min | Max | Unit |
|---|---|---|---|
| vdd, vddwz | 1.62 | 1.98 | V |
| temperature | 0 | 85 | C |
| clock frequency | | 200 | MHz |
| clk high time | 45 | 55 | % of the period |

The results below were simulated at the five corners of the table, each with its process, supply and temperature.

| Corner | Process | Supply | Temperature | RC |
|---|---|---|---|---|
| tt | typical | 1.80 V | 27 C | typical |
| ss | slow | 1.62 V | 0 C | high |
| ff | fast | 1.98 V | 85 C | low |
| sf | fast NMOS, slow PMOS | 1.62 V | 85 C | typical |
| fs | slow NMOS, fast PMOS | 1.62 V | 0 C | typical |

## Pin timing

Setup and hold are given at the macro pins against the rising edge of clk, 50 % crossings.

| Parameter | Limit | Needed, worst corner | Run |
|---|---|---|---|
| input setup | 0.5 ns | -0.118 ns at ff | pins bench, schematic |
| input hold | 0.5 ns | 0.27 ns at ss | pins bench, schematic |
| read access, clk to rdata | 3.5 ns | 3.45 ns at ss | pattern bench, extracted array |

A negative setup means that new data may arrive shortly after the clock edge and still be captured. The pattern
bench drives every input pin at exactly these limits (the cycle's value from 0.5 ns before to 0.5 ns after the edge,
its complement outside) and reads back with 0 errors at every corner.

Read access, setup and hold are met with clk driven by a `sky130_fd_sc_hd__clkbuf_4` at the pin, which also clocks the
sixteen rdata flops, and with each rdata bit loading one `sky130_fd_sc_hd__dfxtp_1` D pin and 20 fF of route. The
pattern bench runs with exactly this clk and load. In the pins bench the same buffer drives the clk pin alone, which
gives a sharper edge. Every input pin is driven by a `sky130_fd_sc_hd__buf_2`. A slower clk edge or a heavier rdata
load lengthens read access, which at ss is within 50 ps of 3.5 ns.

## Read access and trim

Read access is t_clk_wl + t_wl_sae(code) + t_sae_q. Only t_wl_sae depends on the trim code, through the load on the
replica bitline. Each code must leave at least 45 mV of bitline differential at sense enable, and the code in use is
the first code that passes plus one guard step. Code 0 already passes at every corner, so every corner uses code 1,
which leaves 133.6 mV or more at ff sample 4 under mismatch (30 samples a corner). The untrimmed mid code
(4) leaves 403.4 mV or more.

![differential and access against code](trim.png)

The curves are the model's fits (model bench, column slice with the drawn three-column piece, nominal). The ss fit
(`make model-params` on commit 17a7bf7) gives 3.40 ns at code 1, 3.49 ns at code 2 and 3.58 ns at code 3, so at ss
codes 3 and above would exceed 3.5 ns. A die at ss that fails code 0 and latches code 2 is therefore within 13 ps
of the limit, and the next stage, which draws the replica, must win back read access.

The sequencer's March, replayed from its own pins on the whole macro at ss (`make march` on commit 0f62c09, extracted
array, nominal, outside CI; up w0, up r0,w1 with each write beside the next word's read, and four reads of up r1,w0),
read 0 errors over 336 bits at code 0 and at code 1, with access 3.40 and 3.45 ns.

## Results

Every figure is from the CI run of `.ci/run` on a clean clone of commit 17a7bf7 (2026-12-25). "Extracted" means
that the run simulates the extracted netlist of the drawn array, of the slice's three-column piece or of the column,
with the rest of the macro as schematics and wire estimates. "Schematic" means that the bench holds no drawn block. Model figures come from the real-number model fitted in
the same run. Worst is over the five corners, and over the samples where a row has them.

| Figure | Limit | Worst | At | View |
|---|---|---|---|---|
| read access, after trim | at most 3.5 ns | 3.45 ns | ss | extracted |
| bitline differential at sae, after trim, 30 samples | at least 100 mV | 133.6 mV | ff sample 4 | extracted |
| bitline differential at code 4, 30 samples (reported) | | 403.4 mV | ff sample 16 | extracted |
| read SNM, 40 samples | at least 100 mV | 217.3 mV | sf sample 30 | schematic |
| 1-to-0 write settle | at most 1.5 ns | 0.93 ns | ss | extracted |
| 1-to-0 write settle, mean plus 3 sigma of 30 | at most 1.5 ns | 1.33 ns | ss, 3sigma of 30 samples | extracted |
| WZ energy, 1-to-0 over 0-to-1 | at most 0.25 | 0.0635 | tt | extracted |
| power at 200 MHz | at most 3 mW | 2.80 mW | tt | extracted |
| function, pattern at every corner | 0 errors | 0 | every corner | extracted |
| 300 MHz at tt (stretch) | 0 errors | 0 | tt | extracted |
| sense amplifier offset, sigma of 30 | at most 15 mV | 9.56 mV | ff, sigma of 30 samples | schematic |
| model access against the transistors | at most 10 % | 3.59 % | ff | model |
| sequencer's code less the committed code | 0 | 0 | every corner | model |
| model fit residual | at most 0.25 step | 0.114 | ff | model |
| sequencer bench failures, reset test unknown outputs | 0, 0 | 0, 0 | | RTL |
| sequencer flow: route violations, setup and hold slack | 0, at least 0, at least 0 | 0, 0.618 ns, 0.109 ns | slow and fast | routed |

## Write energy

The energy drawn from vddwz by one column over a whole write cycle, WZ restore included, from the model bench
(drawn column, one write of each pattern):

| Pattern (old to new) | Energy at tt |
|---|---|
| 0 to 0 | 0.083 fJ |
| 0 to 1 | 182.2 fJ |
| 1 to 0 | 11.50 fJ |
| 1 to 1 | 181.8 fJ |
| ACWP (75/10/10/5 %) | 28.52 fJ |
| ACWP of a full-swing column (0-to-1 energy on every write) | 182.2 fJ |

The ACWP is the average column write energy for 75 % 0-to-0, 10 % 0-to-1, 10 % 1-to-0 and 5 % 1-to-1 writes. A
column that spends a 0-to-1 write's energy on every write, as a full-swing write bitline does, is given beside it.

![1-to-0 write](write.png)

## Power and leakage

Power at 200 MHz and tt, writing a checkerboard and its inverse alternately with a read and a write in every cycle,
is 2.80 mW (checkerboard bench, vdd and vddwz over whole cycles, extracted array). The idle current with the
clock stopped, vdd and vddwz together, taken from the transient of the model bench 5.7 ns after the last clock fall
(whole macro, extracted array):

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Idle current | 1.11 uA | 1.02 uA | 30.1 uA | 1.85 uA | 1.16 uA |

ff (85 C, 1.98 V) is the leakiest; sf, also at 85 C, runs at 1.62 V.

## Layout

The drawn array is 92.52 um wide and 70.98 um tall (6567 um2): sixteen columns of 5.52 um, each with sixteen 5.52
by 2.52 um cells, the read precharge, the sense amplifier and the WZ driver, and at each edge a dummy bitline track
and vdd and vss straps. A vss track runs on every boundary between columns. The array passes the kit's KLayout DRC
deck, whose antenna rules are not run, Magic's full rules and LVS with vdd and vss each one net. The row drivers,
decoders, replica timer and control are not drawn yet.

| Coupling in the extracted array | fF |
|---|---|
| own WZ into rbl, into rblb | 1.611, 1.621 |
| left neighbour's WZ into rbl, right neighbour's into rblb | 0.080, 0.000 |
| neighbour's rblb into rbl | 0.80 |
| rbl, rblb of an inner column, total | 19.17, 19.24 |

![drawn array](array.png)

![read at code 1](read.png)

The plots are drawn by `doc/plots.py`: the trim curves from the committed fits, the waveforms from a `signoff sim`
run of the model bench at tt on the circuits of commit 17a7bf7 (column slice with the drawn three-column piece, write
fixture with the drawn column).

## Not met and not run

- A whole-macro run peaks at 3.70 GB (the March replay at ss: the macro as schematics with the drawn column extracted) against our own
  budget of 2 GB. The kit's devices cost 0.76 MB each in ngspice, so the budget is out of reach for a macro of about
  4,100 devices; it stays unmet.
- The decoders, replica timer, control and registers are not drawn, so every "extracted" figure holds the drawn array
  (or, in the column slice, the drawn three-column piece) with the rest of the macro as schematics and wire
  estimates. Extracted wiring is nominal at every corner, because the kit's RC corners move only its own passives
  and our estimates. The metal corners are estimated outside CI on copies of the extraction with the wiring
  capacitance scaled by 0.85 and 1.15 (doc/crossings.md).
