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
| rdata | out | 16 | read data, valid at most 3.5 ns after clk rise with the clk drive and load given under Pin timing in the datasheet, held until the next read |
| trim | in | 3 | sense-timing code, static, with 0 the fastest |
| vdd, vss | supply | | core supply and ground |
| vddwz | supply | | WZ driver supply, tied to vdd outside, with a pin of its own so that its energy can be measured |

The datasheet is doc/datasheet.md. Every input except trim has a setup and a hold of 0.5 ns against clk rising at the
pins, with the clk drive and load given under Pin timing in the datasheet. A read and a write to the same word in one
cycle are outside the specification. The testbench checker refuses such a stimulus, and the model drives the word and
rdata to X.

## Operation

The clock buffer drives 26 input flops. Two long-channel stages after the clock edge (`ck_late`, past the flops'
clock-to-output) the write pulse enters the a1/a0 predecoder, so a stale address never reaches a row. In the written
row WS falls first. Each WWL driver is enabled from the far end of its own WS line, and WS cannot return high until
the far end of WWL is low. WZ of every column that writes a 1 falls as soon as the write pulse starts, and it is
restored only after an OR of the sixteen far-end WWLs is low, so a written 1 cannot be written back to 0 by an early
WZ. It is also held low until the far end of `pch_b` has fallen, so that WZ is not restored while the bitlines
float.

The read pulse starts two long-channel stages after `ck_late` and releases the precharge through a gate and one
driver stage. That gate also waits for `wz_ok`, from a replica of a column's WZ fall inside the read control: copies
of `ck_late`, the write pulse gate and the WZ enable gate, a half-size write pulse driver and a quarter-size enable
driver with matching gate loads, a copy of the WZ driver, and a line with the junctions of sixteen cells and the
WZ wiring of an inner column of the extracted array (37.2 fF). The replica fires in every cycle, whether or not a word is written, and
`pch_b` holds it low until the precharge returns. Because the replica is built from the same devices as the write
path, WZ of written 1s settles before the bitlines float at every corner, where a fixed delay chain tracks the write
path at some corners only.

The read decoder selects the row in parallel, but the sixteen RWL
drivers are held off by `read_enable` until the far end of `pch_b`, brought back from the last column, has risen. The
replica wordline starts from a NAND of the read pulse and the same far end, so the replica and the array wait for the
same release. The replica bitline (RBLR) is a column of sixteen replica cells, all storing the slower read state and
all read at once, plus a load of 0 to 7 units set by `trim`. RBLR falls sixteen times faster than a bitline, and its
detector fires `sae` into the sixteen StrongARM sense amplifiers. `sae` raises the RWL drivers' inhibit at once, so
RWL falls about 300 ps after the decision, and it ends the read pulse, after which the precharge returns. RBLR and
each trim unit have a precharge of their own, enabled by a NOR of the read pulse and the far end of `pch_b`, so both
are back at vdd before the next read at every code. `benches/replica.sp` holds this on the replica timer alone: two
reads at 200 MHz at each code, where the delay from the replica wordline to `sae` must rise with code in both. With
`re` low no read pulse starts, neither the replica nor `sae` fires, and `rdata` holds.

## Layout

The drawn column is 5.52 um wide and 70.98 um tall (391.8 um2). The SWDR cell is 5.52 by 2.52 um, drawn once from
the kit's device generators and placed sixteen times, mirrored on odd rows so that pairs share a vss rail. Below the
array sit the read precharge (3.81 um), the sense amplifier (16.05 um) and the WZ driver (10.80 um). Five metal 2
tracks run down the column: rbl, vss, WZ, vss and rblb, so a supply track lies between WZ and each read bitline. RWL,
WWL, WS and vdd cross each cell on metal 3, and pch_b, sae, wz_en, vddwz and the rails cross the periphery on metal 1,
so that columns abut at a pitch of 5.52 um. The sense amplifier's input pair, latch pairs and precharge pairs are
mirrored about the column's centre line.

N4, the write access device, sits under the rblb track, so its WZ side couples into rblb. Each cell therefore carries
a small WZ island beside the rbl track, fed on metal 1 under the vss track and the vdd strap, which gives rbl the same
coupling. A WZ edge is then common mode at the sense amplifier. The island costs about 12 fF on WZ (36.7 fF against
24.6 fF), which the WZ driver carries. A plate on rbl, its size set on the extraction, keeps the two bitlines' wiring
equal.

`layout/array.tcl` places the drawn column sixteen times at the 5.52 um pitch, without mirroring. A vss track on
metal 2 runs on every boundary between columns and at both edges, over the cells, and meets the cells' shared vss
rails. Beyond it, each edge has a dummy track tied to vdd where the missing neighbour's bitline would be, then a vdd
strap and a vss strap on metal 2. The straps take every cell row's vdd line and vss rail and the periphery's supply
rails, so vdd and vss are each one net in the array and no port is joined by the level above. The array is 92.52 by
70.98 um (6567 um2). The same script draws the slice's three-column piece (`column3`, 20.76 by 70.98 um), whose
middle column sits between drawn neighbours.

| Coupling, extracted (capacitance only) | fF |
|---|---|
| C(wz, rbl) of the column, own WZ | 1.611 (0.055 before the island) |
| C(wz, rblb) of the column, own WZ | 1.621 |
| rbl and rblb of the column alone, total | 15.99 and 16.01 |
| Left neighbour's WZ into rbl, array | 0.080 |
| Right neighbour's WZ into rblb, array | 0.000 |
| Neighbour's rblb into rbl, array | 0.80 (2.80 without the boundary tracks) |
| rbl and rblb of an inner column, array, total | 19.17 and 19.24 |
| rbl of column 0 and rblb of column 15, total | 18.86 and 18.96 |

These figures are from `signoff extract` of `signoff/swdr_column.toml` and `signoff/swdr_core.toml` on commit
fc49375. The neighbour's WZ still reaches rbl through N4's diffusion at the cell edge, below the boundary track, and
nothing matches it on rblb. That 0.08 fF is what the WZ coupling bench sees from the left neighbour (see Results).

![drawn column](doc/column.png) ![drawn array](doc/array.png)

`doc/column.png` and `doc/array.png` are made by `doc/column_plot.py` from `build/layout/column.gds` and
`build/layout/array.gds`. The column passes the kit's KLayout DRC deck (its antenna rules are not run), Magic's full
rules and LVS in `signoff/swdr_column.toml`, and a slip in the cell script (N4's via on the vss shield track,
`tests/faults/n4_via_on_shield.patch`) fails its LVS. The array and the three-column piece pass the same DRC and LVS
in `signoff/swdr_core.toml`, which joins no port, and the array bench writes and reads two rows of the extracted
array at the five corners. Every bench of `signoff/swdr16x16.toml` that holds the array or the three-column piece
simulates its extraction, so the coupling between columns is in every whole-macro run and in the slice.

The extraction is capacitance only, and extracted wiring is nominal at every corner: the kit's RC corners move only
its own resistors and capacitors and our wire estimates. What stays estimated in `spice/` is the resistance of the
row lines across the array (88 um of metal 3), the control lines from the control block to the first column and the
return of pch_b, the predecode lines, the replica timer's own wordline,
bitline and `rwl_off` wires (`spice/replica_wires.spice`, sized from the array's extraction), and the wiring of the
read control's WZ replica line, which are not drawn.

## Model and test-mode sequencer

`model/swdr16x16.sv` is a real-number SystemVerilog model with the macro's logic ports. Its read access is
t_clk_wl + t_wl_sae(code) + t_sae_q, with t_wl_sae and the bitline differential dv each a quadratic in the trim
code. A read whose dv is below the 45 mV pass rule returns the complement of the word, a read and a write of the same
word make the word and rdata X, and every written bit adds the energy of its pattern (0-0, 0-1, 1-0, 1-1) to an
accumulator. The model reads its parameters from a table given with `+params=FILE`.

The model bench (`model/run.py`, a signoff command at every corner) makes three runs through the corner's header and
netlist, which holds the extracted column, three-column piece and array: the column slice over all eight codes in
one ngspice run, two reads 5 ns apart at each code
(`benches/model_codes.sp`), one write of each pattern on the drawn column (`benches/model_energy.sp`), and a
whole-macro run that writes two words and reads them back with every rdata bit toggling on both edges, then idles
(`benches/model_read.sp`). `model/fit.py` fits the table to the first read of each code (a 1, the smaller
differential), and dv_rises is 1 only where the differential rises from each code to the next in both reads. The
second read shows a replica that has not recovered from the first. The sequencer picks a code on the fitted model
in Icarus, and the bench prints the model's access at the committed code against the whole-macro read, the code
difference against `trim/codes.spice`, the worst fit residual in steps, the write energy of each pattern, the ACWP and
the macro's idle current. The committed fits in `model/params/` are written by `make model-params`, and `make trim`
writes `trim/codes.spice` from the sequencer's pick on them.

`rtl/trim_sequencer.sv` steps the code from 0 to 7 and runs a March C- (up w0; up r0,w1; up r1,w0; down r0,w1; down
r1,w0; up r0) over the sixteen words at each code. It reads word i in one cycle and writes it in the next, beside the
read of word i+1, registers rdata before comparing it, and latches the first passing code plus one. Where that would
pass 7, or nothing passes, it holds 7. It raises `flag` whenever the latched code is 7, because a die there has no
trim headroom left. A code takes 102 cycles. `tb/run_sequencer.py` runs its self-checking bench
(`tb/sequencer_tb.sv`) on the five committed fits and on eight tables of our own in `tests/cases/`, four of which end
on code 7, and the reset test (`tb/sequencer_reset_tb.sv`). `flow/run.sh` takes the
sequencer through the stock OpenROAD-flow-scripts flow for sky130hd, repairing at the slow and fast Liberty corners
with a 5 % derate on cells and nets, and times the routed design at each corner in a session of its own.

`make march` replays the sequencer's own pins on the whole macro at ss, outside CI. `make march-trace` writes them
from the sequencer's bench on the ss fit (`benches/march_trace.txt`), and the replay takes its first 36 cycles: the
up w0 element, the whole up r0,w1 element with each write beside the read of the next word, and the first four reads
of up r1,w0, then one idle cycle. The checker of the pattern bench holds rdata to a behavioural memory. On commit
0f62c09 (whole macro on transistors with the extracted array, ss, 1.62 V, 0 C, nominal) it read 0 errors over 336
bits at code 0, the first code the sequencer tries, and at code 1, the committed code, with access 3.40 and 3.45 ns.
Beside it, `make march` runs the schedule that the sequencer avoids, on the same words: each word of up r0,w1 read
and written in one cycle (`benches/march_same_cycle.sp`, readback with `--same-word old`). On the same commit both
codes read 256 of the 336 bits wrong against the old word, because every such read returned the word being written,
so a March on that schedule fails at every code.

## Results

Unless a line says otherwise, every figure below is from the CI run of `.ci/run` on a clean clone of commit 17a7bf7
(2026-12-25), with the trim at the code in `trim/codes.spice` (code 1 at every corner). Benches that hold the array
(pattern, checkerboard, fast, model's read) simulate the extracted drawn array, the slice, the WZ coupling bench and
the model's code runs the extracted three-column piece, and write, write_mc and wz_energy the extracted column, each
with the rest of the macro as schematics with wire estimates. signoff's table labels these rows "schematic", because
the row drivers, replica and control are not drawn. snm, sa_offset, pins and decoder hold no drawn block and are
schematic. Model rows compare the fitted real-number model with transistors. Worst is over the five corners, and over
the samples where a row has them. The full table, with the spread over corners, is
`build/signoff/swdr16x16/spec/table.md` of a run.

| Row | Bench | Limit | Worst | At |
|---|---|---|---|---|
| read_access, clk to rdata | pattern | at most 3.5 ns | 3.452 ns | ss |
| bitline_diff, after trim, 30 samples | slice | at least 100 mV | 133.6 mV | ff sample 4 |
| bitline_diff_midcode, code 4 (reported) | slice | at least 100 mV | 403.4 mV | ff sample 16 |
| read_snm, 40 samples | snm | at least 100 mV | 217.3 mV | sf sample 30 |
| write_1to0 | write | at most 1.5 ns | 0.93 ns | ss |
| wz_energy_ratio | wz_energy | at most 0.25 | 0.0635 | tt |
| function_tt, function_tt_coverage | checkerboard | 0 errors, 256 bits | 0 errors, 272 bits | tt |
| power | checkerboard | at most 3 mW | 2.80 mW | tt |
| function, function_coverage | pattern | 0 errors, 128 bits | 0 errors, 176 bits | every corner |
| fmax_300 (stretch) | fast | 0 errors | 0 errors | tt |
| model_access | model | at most 10 % | 3.59 % | ff |
| model_trim_code | model | 0 | 0 | every corner |
| acwp (stretch) | model | | 28.52 fJ | tt |
| sequencer, sequencer_reset | sequencer | 0, 0 | 0, 0 | Icarus |
| flow_route, flow_setup, flow_hold, flow_derate | flow | 0, 0 ns, 0 ns, 5 % | 0, 0.618 ns, 0.109 ns, 5 % | slow and fast |

Power rose from 2.51 to 2.80 mW and the WZ energy ratio fell from 0.080 to 0.063 since the previous stage, because
each column's WZ now carries its balance island (36.7 fF against 24.6 fF) and the read control fires its WZ replica
in every cycle.

The drawn column has its own configuration, `signoff/swdr_column.toml`, which ended SIGNOFF PASS in the same run:
zero DRC errors in the kit's KLayout deck (antenna rules not run) and in Magic's full rules, an LVS match, and
column_function (column bench, 1-to-0 and 0-to-1 writes read back with the other words holding the opposite value)
with 0 errors at five corners. The planted layout fault was caught by LVS. `signoff/swdr_core.toml` ended SIGNOFF OPEN:
DRC, LVS (no port joined) and extraction of the array and the three-column piece passed, array_function read 0 bits
wrong at five corners, and replica_order, met on the schematic with 0 order errors at five corners, stays open
because the replica timer is not drawn yet. The locked limits also hold row_drivers_function, judged on the drawn row
drivers, which stays on the open list with no bench until they are drawn.

Rows of the project's own:

| Row | Bench | Limit | Worst | At |
|---|---|---|---|---|
| decoder_rows, decoder_ws_lead | decoder | 0, at least 50 ps | 0, 72 ps | ff |
| ws_lead, wz_after_wwl | write | at least 50 ps, at least 0 ps | 73.65 ps, 557.4 ps | ff |
| write_patterns, write_hold | write | 0 errors | 0, 0 | every corner |
| write_1to0_mismatch, mean plus 3 sigma of 30 | write_mc | at most 1.5 ns | 1.33 ns | ss, 3sigma of 30 samples |
| write_mc_final, 30 samples | write_mc | 0 errors | 0 | fs and ss |
| sa_offset, sigma of 30 | sa_offset | at most 15 mV | 9.56 mV | ff, sigma of 30 samples |
| trim_guard, differential at code 1, 30 samples | slice | at least 100 mV | 133.6 mV | ff sample 4 |
| pch_rwl_margin, 30 samples | slice | at least 30 ps | 56.11 ps | ff sample 5 |
| slice_read, captured rdata, 30 samples | slice | 0 errors | 0 | every corner |
| wz_window, pattern at 45 % duty, pins at their limits | pattern | at least 100 ps | 158.9 ps | fs |
| wz_in_window, WZ edges inside the read window | wz_coupling | at most 10 mV | 7.03 mV | sf |
| wz_in_window_reads | wz_coupling | 0 errors | 0 | every corner |
| pin_setup, pin_hold | pins | at most 0.5 ns | -0.118 ns, 0.266 ns | ff, ss |
| pattern_pin_setup, pattern_pin_hold | pattern | at most 0.52 ns | 0.495 ns, 0.503 ns | ss, tt |
| model_fit, worst residual | model | at most 0.25 step | 0.114 | ff |
| model_dv_rises, model_read, model_energy_patterns | model | 1, 0 errors, 0 errors | 1, 0, 0 | every corner |

The slice measures the middle column of the drawn three-column piece. At the trimmed code it runs once with the
neighbours holding the same data as the middle column, so that the line beside its high bitline falls, and once with
the opposite data, and keeps the worse: nominal, the same data is worse by 8 to 12 mV at every corner. The WZ
coupling bench switches WZ of the middle column, of each neighbour and of all three as the bitlines start to float,
under the product's own read timing, and holds the change of the differential at sae.

The planted faults were caught in the same run: the WWL driver enabled from the row select (ws_lead), the swap of trim
bits 0 and 1 at the replica load (model_fit) and the sequencer without its guard step (sequencer).

The committed model fits (`make model-params` on commit 17a7bf7: the drawn three-column piece and the drawn array,
extracted, the replica with its wire estimates and its restore, nominal; the fits of commit 0f62c09 had been made on
three and sixteen extracted columns with no coupling between them, doc/notes/model-bench-drawn-blocks.md) give the
bitline differential at sae for each code, in mV,
and the model's read access at code 1:

| Corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | Access at 1 (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 97 | 196 | 300 | 411 | 527 | 649 | 777 | 911 | 2.31 |
| ss | 108 | 217 | 330 | 445 | 562 | 683 | 806 | 932 | 3.40 |
| ff | 81 | 154 | 236 | 325 | 421 | 526 | 638 | 758 | 1.80 |
| sf | 87 | 180 | 278 | 379 | 485 | 595 | 709 | 828 | 2.80 |
| fs | 98 | 184 | 273 | 367 | 466 | 568 | 674 | 785 | 2.83 |

Code 0 passes the 45 mV pass rule at every corner, so the sequencer picks code 1 at every corner, which is the code
in `trim/codes.spice`. The closest case is ff, where code 0 lies 36 mV above the rule. Once the replica bitline carried
a bitline's wiring, code 0 rose far above the rule and the trim no longer moves with the corner. Read access at ss
is then set by code 1, so the replica's detector was made stronger (doc/notes/replica-wire-estimates.md).

`make crossings` runs the block benches at seven crossings of process, supply, temperature and passives (slow and
cold, fast and hot at 1.62 V, the skewed processes at the other temperature, high or low RC against fast or slow
transistors, and fast at 1.98 V and 0 C with low RC), with the extracted wiring nominal. At the last it also runs
the pattern bench, because there the read window opens soonest after the WZ fall (row wz_window). It then estimates
the metal corners by running the slice (30 samples) and the write at ss and ff on copies of the extraction with
every wiring capacitance scaled by 0.85 and 1.15, and sweeps the nominal slice over the eight codes at every
crossing. The table is in doc/crossings.md. On the circuits of commit 0f62c09 it had no failed run and no missed
row: bitline differential at code 1 at least 120.4 mV (ff at 1.62 V and 85 C) and 120.9 mV with the wiring at 1.15
(ff), pch_rwl_margin at least 47.2 ps (ff at 1.98 V and 0 C), wz_window 141.7 ps at that crossing, and code 0 at
least 36 mV above the pass rule (ff at 1.62 V and 85 C), so no code comes within 20 mV of it. The run was assembled
with `--keep`, because the first pass stopped at a table cell that held an escaped bar: the tables of the runs it
had made were read again and the rest were run.

The macro has no feedback amplifier and no self-biased block, so no stability or start-up row applies.

## Building and testing

The project needs `signoff`, the machine's sign-off command, together with xschem, ngspice, Magic and the sky130A kit
under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
every check that failed is on the open list, `signoff/pending`, which `make test` prints at the end.

```
make sim     # the whole macro at tt: checkerboard and its inverse, printing errors, access time and power
make test    # pytest, then signoff run on signoff/swdr_column.toml, swdr_core.toml and swdr16x16.toml, then the open list
```

Every step of the build prints one line and sends the tool's own output to `build/logs/`. Other targets are `make
netlists` (xschem to `build/netlists/`), `make layout` (the column, the array and the three-column piece in Magic, to
`build/layout/`), `make generated` (regenerates the typed-out SPICE and the bench stimulus and checks that
they match the committed files), `make model-params` (the model bench at each corner, whose fits it copies to
`model/params/`), `make trim` (the sequencer's pick on those fits, written to `trim/codes.spice`), `make trim-search`
(the same pick on transistors, into `build/trim/`), `make sequencer` (the sequencer's benches alone), `make
march-trace` and `make march` (the March replay above, about 20 minutes of CPU) and `make crossings` (about four
hours of CPU). CI runs none of these targets itself: `signoff run` runs the model bench, the
sequencer's benches and the flow as benches of `signoff/swdr16x16.toml`. CI runs `.ci/run`, which installs what it
uses and calls `make test`. The sequencer's benches need Icarus Verilog 13 and the flow needs OpenROAD-flow-scripts in
`$FLOW_HOME`, both as they come with the machine. `doc/plots.py` draws the datasheet's plots (it needs matplotlib)
from the committed fits and from a `signoff sim` run of the model bench at tt.

The CI run of commit 17a7bf7 on a clean clone (`.ci/run`, empty HOME, 8 cores, nothing else running) took 10,377 s of
user CPU time (2.88 hours) and 327 s of system time, in 57.1 minutes of wall time, and ended SIGNOFF PASS for
swdr_column and swdr16x16 and SIGNOFF OPEN for swdr_core, with the four planted faults caught. A clean-clone run of
commit 3fc5c4e, which changes only documents and the open list's text, ended the same way with the same figures in
11,444 s of user CPU and 62.0 minutes, so runs of the same benches differ by about 10 %. A clean-clone run of commit
25d6a79, which adds the lock's new row to the open list, ended the same way with the same figures in 15,056 s of user
CPU and 78.7 minutes (8 cores, Intel Xeon at 2.60 GHz, nothing else running), so the spread is wider than that.
Earlier clean-clone runs took 10,950 s (commit a7e7b44, beside `make crossings`) and 9,154 s (commit e260601, with
`make crossings` for its first 13 minutes), before the model bench was given the drawn array and three-column piece
(doc/notes/model-bench-drawn-blocks.md). The user time is over our target of 2 hours. The slice alone takes about
3,400 s (30 samples at five corners, each with three transients on the three-column piece), the model bench and the
trim-swap fault's second run of it about 1,900 s, the pattern about 1,150 s and write_mc about 1,000 s. Three recorded
attempts at a longer or error-controlled time step on the slice, write_mc and the array moved figures by up to 12 mV
or 93 ps, or saved little, and none was adopted (doc/notes/ci-cpu-drawn-core.md). The target stays on the open list
as out of reach with the rows and the design review's runs as they stand. signoff runs four simulations at a time
because each whole-macro run holds about 3.7 GB (the largest process of the 17a7bf7 run peaked at 3.75 GB under
`/usr/bin/time -v`), over our own budget
of 2 GB, which stays on the open list as out of reach with the kit's models in ngspice
(doc/notes/whole-macro-memory.md). All three configurations use ngspice's KLU solver. For CI time the slice skips its
code-1 reads when the trimmed code is 1 (the runs would be the same), ends its code-4 run 0.8 ns after the second sae
at ss, sa_offset ramps over 30 cycles each way, and the checkerboard runs 18 cycles (272 bits).
The slice, write and write_mc step at 20 ps, the decoder at 25 ps and the whole-macro benches at 50 ps. A 50 ps step
hid the read failure at ff described in doc/notes/pattern-ff-fine-step.md, so the pattern at ff was run again at
25 ps after the fix, outside CI, on the circuits of commit 6b653d2: 0 errors, read access 1.70 ns.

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
