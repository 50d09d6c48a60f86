# SWDR 16x16 two-port register file

A 16-word by 16-bit register file hard macro on SKY130 with one write port and one read port, both used in every
cycle at 200 MHz. It is built from SWDR cells: each cell has a single write bitline (WZ) that stays high for a
written 0, a tail NMOS under one inverter that write-select (WS) turns off before the write wordline (WWL) rises, and
a differential read port with its own read wordline (RWL). Because descriptor and header words are mostly zeros, most
written bits leave WZ at rest and cost almost no write energy.

Every transistor in the macro is a `sky130_fd_pr__nfet_01v8` or `pfet_01v8`, for 1.62 to 1.98 V and 0 to 85 C. Leaf
cells are xschem schematics in `cells/`, and the levels above are SPICE subcircuits in `spice/`. One column (sixteen
cells, read precharge, WZ driver and sense amplifier) is drawn in Magic by `layout/column.tcl`, and every bench that
holds a column simulates its extracted netlist. Kit standard cells appear only in the testbenches, as pin, strobe and
clock drivers, and as the flops and inverters that load `rdata` and `q`.

```
 clk we waddr wdata          clk re raddr                     trim[2:0]
   |   |    |    |             |   |    |                          |
 [registers, write_ctrl]     [registers, read_ctrl]--pch_b--+     |
   |  wp        |               |  rp   [read_enable]        |     |
 [write_decoder]|             [read_decoder]         [replica_timer: replica RWL, 16 replica cells,
  WS[15:0] WWL[15:0]           RWL[15:0]              RBLR, trimmed load, detector] --sae--+
   |        |  wz_en             |                                                        |
   +---> [ array: 16 columns x 16 swdr_cell ] <-- rbl_precharge in each column            |
              | WZ           | RBL/RBLB                                                    |
         [wz_driver]    [sense_amp: StrongARM and SR latch] <-----------------------------+
              |              |
            wdata        [out_driver] --> rdata[15:0]
```

## Pins

| Pin | Dir | Width | Function |
|---|---|---|---|
| clk | in | 1 | rising edge starts one read and one write |
| we, waddr | in | 1, 4 | write enable and word, registered at clk rise |
| wdata | in | 16 | write data, registered at clk rise |
| re, raddr | in | 1, 4 | read enable and word, registered at clk rise |
| rdata | out | 16 | read data, valid at most 3.5 ns after clk rise, held until the next read |
| trim | in | 3 | sense-timing code, static, with 0 the fastest |
| vdd, vss | supply | | core supply and ground |
| vddwz | supply | | WZ driver supply, tied to vdd outside, with a pin of its own so that its energy can be measured |

Every input except trim has a setup and a hold of 0.5 ns against clk rising at the pins. A read and a write to the
same word in one cycle are outside the specification. The testbench checker refuses such a stimulus, and the model
drives the word and rdata to X. The datasheet is doc/datasheet.md.

## Operation

The clock buffer drives 26 input flops. Two long-channel stages after the clock edge (`ck_late`, past the flops'
clock-to-output) the write pulse enters the a1/a0 predecoder, so a stale address never reaches a row. In the written
row WS falls first. Each WWL driver is enabled from the far end of its own WS line, and WS cannot return high until
the far end of WWL is low. WZ of every column that writes a 1 falls as soon as the write pulse starts, and it is
restored only after an OR of the sixteen far-end WWLs is low, so a written 1 cannot be written back to 0 by an early
WZ.

The read pulse starts two long-channel stages after `ck_late`, after WZ of written 1s is low, and releases the
precharge through a NOR and one driver stage. The read decoder selects the row in parallel, but the sixteen RWL
drivers are held off by `read_enable` until the far end of `pch_b`, brought back from the last column, has risen. The
replica wordline starts from a NAND of the read pulse and the same far end, so the replica and the array wait for the
same release. The replica bitline (RBLR) is a column of sixteen replica cells, all storing the slower read state and
all read at once, plus a load of 0 to 7 units set by `trim`. RBLR falls sixteen times faster than a bitline, and its
detector fires `sae` into the sixteen StrongARM sense amplifiers. `sae` raises the RWL drivers' inhibit at once, so
RWL falls about 300 ps after the decision, and it ends the read pulse, after which the precharge returns. With `re`
low no read pulse starts, neither the replica nor `sae` fires, and `rdata` holds.

## Layout

The drawn column is 5.52 um wide and 70.98 um tall (391.8 um2). The SWDR cell is 5.52 by 2.52 um, drawn once from
the kit's device generators and placed sixteen times, mirrored on odd rows so that pairs share a vss rail. Below the
array sit the read precharge (3.81 um), the sense amplifier (16.05 um) and the WZ driver (10.80 um). Five metal 2
tracks run down the column: rbl, vss, WZ, vss and rblb, so a supply track lies between WZ and each read bitline. RWL,
WWL, WS and vdd cross each cell on metal 3, and pch_b, sae, wz_en, vddwz and the rails cross the periphery on metal 1,
so that columns abut at a pitch of 5.52 um. The sense amplifier's input pair, latch pairs and precharge pairs are
mirrored about the column's centre line, and rbl and rblb carry 16.0 fF of wiring each in the extraction.

![drawn column](doc/column.png)

`doc/column.png` is made by `doc/column_plot.py` from `build/layout/column.gds`. The column passes the kit's KLayout
DRC deck, Magic's full rules and LVS in `signoff/swdr_column.toml`, and a slip in the cell script (N4's via on the vss
shield track, `tests/faults/n4_via_on_shield.patch`) fails its LVS. The extraction is capacitance only. What stays
estimated in `spice/` is the resistance of the row lines across the array (88 um of metal 3), the control lines from
the control block to the first column and the return of pch_b, the predecode lines, and the replica timer's own
wordline and bitline wires, which are not drawn.

## Model and test-mode sequencer

`model/swdr16x16.sv` is a real-number SystemVerilog model with the macro's logic ports. Its read access is
t_clk_wl + t_wl_sae(code) + t_sae_q, with t_wl_sae and the bitline differential dv each a quadratic in the trim
code. A read whose dv is below the 45 mV pass rule returns the complement of the word, a read and a write of the same
word make the word and rdata X, and every written bit adds the energy of its pattern (0-0, 0-1, 1-0, 1-1) to an
accumulator. The model reads its parameters from a table given with `+params=FILE`.

The model bench (`model/run.py`, a signoff command at every corner) makes three runs through the corner's header and
netlist: the column slice over all eight codes in one ngspice run (`benches/model_codes.sp`), one write of each
pattern on the drawn column (`benches/model_energy.sp`), and a whole-macro run that writes two words and reads them
back with every rdata bit toggling on both edges, then idles (`benches/model_read.sp`). `model/fit.py` fits the
table, the sequencer picks a code on the fitted model in Icarus, and the bench prints the model's access at the
committed code against the whole-macro read, the code difference against `trim/codes.spice`, the worst fit residual in
steps, the write energy of each pattern, the ACWP and the macro's idle current. The committed fits in `model/params/`
are written by `make model-params`, and `make trim` writes `trim/codes.spice` from the sequencer's pick on them.

`rtl/trim_sequencer.sv` steps the code from 0 to 7 and runs a March C- (up w0; up r0,w1; up r1,w0; down r0,w1; down
r1,w0; up r0) over the sixteen words at each code. It reads word i in one cycle and writes it in the next, beside the
read of word i+1, registers rdata before comparing it, and latches the first passing code plus one. Where that would
pass 7, or nothing passes, it holds 7 and raises `flag`. A code takes 102 cycles. `tb/run_sequencer.py` runs its
self-checking bench (`tb/sequencer_tb.sv`) on the five committed fits and on seven tables of our own in
`tests/cases/`, two of which saturate, and the reset test (`tb/sequencer_reset_tb.sv`). `flow/run.sh` takes the
sequencer through the stock OpenROAD-flow-scripts flow for sky130hd, repairing at the slow and fast Liberty corners
with a 5 % derate on cells and nets, and times the routed design at each corner in a session of its own.

## Results

Unless a line says otherwise, every figure below is from the CI run of `.ci/run` on a clean clone of commit 5701407
(2026-12-24), with the trim at the code in `trim/codes.spice` (code 1 at every corner). Benches that hold a column
(slice, write, write_mc, wz_energy, pattern, checkerboard, fast) simulate the extracted drawn column, with the rest of
the macro as schematics with wire estimates. signoff's table labels these rows "schematic", because the periphery
outside the column is not drawn. snm, sa_offset and decoder hold no column and are schematic. Mismatch rows give the
least, or the stated statistic, of their samples at each corner. The spread runs from the best corner to the worst.

| Row | Bench | Limit | Spread over corners | Worst at |
|---|---|---|---|---|
| read_access, clk to rdata | pattern | at most 3.5 ns | 1.78 to 3.24 ns | ss |
| bitline_diff, after trim, 30 samples | slice | at least 100 mV | 233 to 172 mV | ff |
| bitline_diff_midcode, code 4 (reported) | slice | at least 100 mV | 684 to 534 mV | fs |
| read_snm, 40 samples | snm | at least 100 mV | 275 to 217 mV | sf |
| write_1to0 | write | at most 1.5 ns | 0.18 to 0.93 ns | ss |
| wz_energy_ratio | wz_energy | at most 0.25 | 0.080 | tt |
| function_tt, checkerboard and inverse | checkerboard | 0 errors | 0 errors | tt |
| function_tt_coverage | checkerboard | at least 256 bits | 304 bits | tt |
| power | checkerboard | at most 3 mW | 2.45 mW | tt |
| function, pattern at five corners | pattern | 0 errors | 0 errors | every corner |
| function_coverage | pattern | at least 128 bits | 176 bits | every corner |
| fmax_300 (stretch) | fast | 0 errors | 0 errors | tt |
| model_access, model_trim_code, acwp, sequencer, sequencer_reset, flow rows | | | not built yet | |

The drawn column has its own configuration, `signoff/swdr_column.toml`, which ended SIGNOFF PASS in the same run:
zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match of 162 devices, 199.8 fF of
extracted wiring, and column_function (column bench, 1-to-0 and 0-to-1 writes read back with the other words holding
the opposite value) with 0 errors at five corners. The planted layout fault was caught by LVS.

Rows of the project's own:

| Row | Bench | Limit | Spread over corners | Worst at |
|---|---|---|---|---|
| decoder_rows, wrong or missing far-end pulses | decoder | 0 | 0 | every corner |
| decoder_ws_lead | decoder | at least 50 ps | 182 to 72 ps | ff |
| ws_lead | write | at least 50 ps | 177 to 73 ps | ff |
| wz_after_wwl | write | at least 0 ps | 950 to 474 ps | ff |
| write_patterns, write_hold | write | 0 errors | 0 errors | every corner |
| write_1to0_mismatch, mean plus 3 sigma of 30 | write_mc | at most 1.5 ns | 1.16 (fs) and 1.19 ns (ss) | ss |
| write_mc_final, 30 samples | write_mc | 0 errors | 0 errors | fs and ss |
| sa_offset, sigma of 30 | sa_offset | at most 15 mV | 8.2 to 9.6 mV | ff |
| trim_guard, differential at code 1, 30 samples | slice | at least 100 mV | 233 to 172 mV | ff |
| pch_rwl_margin, 30 samples | slice | at least 30 ps | 143 to 41 ps | ff |
| slice_read, captured rdata, 30 samples | slice | 0 errors | 0 errors | every corner |
| wz_window, pattern at 45 % duty | pattern | at least 100 ps | 235 to 106 ps | ff |

The transistor-level trim search (`make trim-search`, nominal slice at each corner, extracted column, run at commit
5701407 before the slice's aggressor moved) gave the bitline differential at sae for each code, in mV:

| Corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | Pick |
|---|---|---|---|---|---|---|---|---|---|
| tt | 127 | 229 | 376 | 521 | 685 | 829 | 975 | 1107 | 1 |
| ss | 124 | 252 | 420 | 576 | 749 | 739 | 692 | 643 | 1 |
| ff | 113 | 189 | 303 | 423 | 563 | 692 | 824 | 948 | 1 |
| sf | 111 | 215 | 353 | 489 | 642 | 775 | 852 | 837 | 1 |
| fs | 113 | 202 | 322 | 439 | 571 | 687 | 808 | 920 | 1 |

Code 0 passes the 45 mV pass rule by 66 to 82 mV at every corner, so every corner picks code 1, and no code lies
within 20 mV of the rule. At ss and sf the second read's differential falls again above code 4 or 5, because the
bitline has by then discharged most of the way. The read wordline now waits for the precharge, which made the
replica's lead over RWL shorter and code 0 slower than in the first whole macro (doc/notes/precharge-rwl-race.md).

`make crossings` runs the block benches at six crossings of process, supply, temperature and passives (slow and
cold, fast and hot at 1.62 V, the skewed processes at the other temperature, and high or low RC against fast or slow
transistors). Every row held at every crossing, and code 0 stayed at least 48 mV above the pass rule. The table,
failures included, is in doc/crossings.md.

The macro has no feedback amplifier and no self-biased block, so no stability or start-up row applies.

## Building and testing

The project needs `signoff`, the machine's sign-off command, together with xschem, ngspice, Magic and the sky130A kit
under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
every check that failed is on the open list, `signoff/pending`, which `make test` prints at the end.

```
make sim     # the whole macro at tt: checkerboard and its inverse, printing errors, access time and power
make test    # pytest, then signoff run on signoff/swdr_column.toml and signoff/swdr16x16.toml, then the open list
```

Other targets are `make netlists` (xschem to `build/netlists/`), `make layout` (the column in Magic, to
`build/layout/column.gds`), `make generated` (regenerates the typed-out SPICE and the bench stimulus and checks that
they match the committed files), `make model-params` (the model bench at each corner, whose fits it copies to
`model/params/`), `make trim` (the sequencer's pick on those fits, written to `trim/codes.spice`), `make trim-search`
(the same pick on transistors, into `build/trim/`), `make sequencer` (the sequencer's benches alone) and `make
crossings` (about four hours of CPU). CI runs none of these targets itself: `signoff run` runs the model bench, the
sequencer's benches and the flow as benches of `signoff/swdr16x16.toml`. CI runs `.ci/run`, which installs what it
uses and calls `make test`. The sequencer's benches need Icarus Verilog 13 and the flow needs OpenROAD-flow-scripts in
`$FLOW_HOME`, both as they come with the machine. `doc/plots.py` draws the datasheet's plots (it needs matplotlib)
from the committed fits and from a `signoff sim` run of the model bench at tt.

The CI run of commit f92967c on a clean clone (`.ci/run`, empty HOME, 8 cores, nothing else running) took 6,989 s of
user CPU time (1.94 hours) and 30.9 minutes of wall time, and ended SIGNOFF PASS for swdr_column and SIGNOFF OPEN for
swdr16x16, with only the model, sequencer and flow rows open. Its figures equal those of the run of 5701407 above,
since the later commit only moved the periphery's layout helpers into one file (the extracted netlist is
byte-identical) and changed documents. signoff runs on four cores because each whole-macro run holds about 4.7 GB, over our own budget of 2 GB (on the
open list). Both configurations use ngspice's KLU solver. Before the switch, pattern at tt gave a read access of
1.9342 ns with KLU and 1.9314 ns without (0.14 %) in 159 s of CPU against 371 s, and the slice at tt gave 371.38 and
371.00 mV at code 1 (0.1 %). The slice, write and write_mc step at 20 ps and the decoder at 25 ps, which changed
their figures by less than 1 % at tt or ss in `signoff sim` runs with both steps. sa_offset steps at 20 ps and ramps
over 60 cycles each way instead of 100. Over four samples at tt its least and greatest offsets moved by up to 0.8 mV,
about one step of the ramp at the amplifier's input.

## Repository

| Folder | Contents |
|---|---|
| cells/ | leaf cells, xschem |
| spice/ | column, decoders, array, top level and wire estimates, with `spice/regular.py`, which types out the column and the array |
| layout/ | Magic Tcl scripts of the drawn column, one for each block and `column.tcl` to assemble them |
| benches/ | ngspice decks, one for each bench, with `benches/stimulus.py`, which types out the whole-macro pin stimulus |
| swdr/ | Python measurements: waveform reading, readback checker, pin timing, decoder check, trim pick and sweep checks |
| model/ | the real-number model, its fit, the model bench's command, the committed fits and the trim table's writer |
| rtl/ | the test-mode sequencer |
| tb/ | the sequencer's Icarus benches and their driver |
| flow/ | the sequencer's OpenROAD flow script, its configuration and constraints |
| trim/ | the transistor-level trim search and the generated code table |
| crossings/ | the crossing runs behind `make crossings` |
| signoff/ | the two sign-off configurations, the locked limits, and the open list |
| tests/ | pytest tests, with test inputs we wrote in `tests/cases/`, a results table that `signoff sim` wrote in `tests/fixtures/`, and the planted faults in `tests/faults/` |
| doc/ | datasheet, design review table, notes on design failures, the crossing table and the plots with their scripts |
