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
| rdata | out | 16 | read data, held until the next read |
| trim | in | 3 | sense-timing code, static; 0 is fastest |
| vdd, vss | supply | | core supply and ground |
| vddwz | supply | | WZ driver supply, tied to vdd outside; a pin of its own so that its energy can be measured |

A read and a write to the same word in one cycle are outside the specification. The testbench checker refuses such a
stimulus.

## Operation

The clock buffer drives 26 input flops. Two long-channel stages after the clock edge (`ck_late`, past the flops'
clock-to-output) the write pulse enters the a1/a0 predecoder, so a stale address never reaches a row. In the written
row WS falls first; each WWL driver is enabled from the far end of its own WS line, and WS cannot return high until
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

## Results

Every figure below comes from the schematic netlists, since no layout is drawn yet. Unless a line says otherwise it
is from the CI run of `signoff run signoff/swdr16x16.toml` on a clean clone (2026-12-24), with the trim at the code in
`trim/codes.spice` (code 2 at every corner). Mismatch rows give the least or the stated statistic of their samples.

| Row | Limit | Result | Worst at |
|---|---|---|---|
| read_access, clk to rdata | at most 3.5 ns | 2.82 ns | ss |
| bitline_diff, after trim, 30 samples | at least 100 mV | 272 mV | ff |
| bitline_diff_midcode, code 4 (reported) | at least 100 mV | 583 mV | fs |
| read_snm, 40 samples | at least 100 mV | 217 mV | sf |
| write_1to0 | at most 1.5 ns | 0.73 ns | ss |
| wz_energy_ratio | at most 0.25 | 0.113 | tt |
| function_tt, checkerboard and inverse | 0 errors | 0 errors | tt |
| function_tt_coverage | at least 256 bits | 304 bits | tt |
| power | at most 3 mW | 2.10 mW | tt |
| function, pattern at five corners | 0 errors | 0 errors | every corner |
| function_coverage | at least 128 bits | 176 bits | every corner |
| fmax_300 (stretch) | 0 errors | 0 errors | tt |
| model_access, model_trim_code, acwp, sequencer, sequencer_reset, flow rows | | not built yet | |

Rows of the project's own:

| Row | Limit | Result | Worst at |
|---|---|---|---|
| decoder_rows, wrong or missing far-end pulses | 0 | 0 | every corner |
| decoder_ws_lead | at least 50 ps | 77 ps | ff |
| ws_lead, write bench | at least 50 ps | 78 ps | ff |
| wz_after_wwl | at least 0 ps | 439 ps | ff |
| write_patterns, write_hold | 0 errors | 0 errors | every corner |
| write_1to0_mismatch, mean plus 3 sigma of 30 | at most 1.5 ns | 0.96 ns | ss |
| sa_offset, sigma of 30 | at most 15 mV | 11.0 mV | ff |
| trim_guard, differential at code 1, 30 samples | at least 100 mV | 119 mV | ff |

The trim search (`make trim`, nominal slice at each corner, schematic) gives the bitline differential at sae for each
code, in mV:

| Corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | Pick |
|---|---|---|---|---|---|---|---|---|---|
| tt | 44 | 179 | 376 | 571 | 788 | 973 | 1152 | 1298 | 2 |
| ss | 43 | 210 | 439 | 646 | 873 | 1051 | 1057 | 981 | 2 |
| ff | 38 | 131 | 288 | 452 | 641 | 812 | 983 | 1138 | 2 |
| sf | 40 | 177 | 367 | 553 | 758 | 929 | 1084 | 1202 | 2 |
| fs | 34 | 148 | 311 | 466 | 642 | 793 | 947 | 1084 | 2 |

Code 0 fails the 45 mV pass rule at every corner, and the code after the first pass is picked. At ss the second read's
differential saturates above code 5. With the trim forced to 7, the pattern bench (`signoff sim`, schematic) reads
without error at ss, ff and sf, with read access of 3.24, 1.75 and 2.82 ns and at least 161 ps between a WZ edge and
the sensing window.

The macro has no feedback amplifier and no self-biased block, so no stability or start-up row applies.

## Building and testing

The project needs `signoff`, the machine's sign-off command, together with xschem, ngspice and the sky130A kit under
`$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every
check that failed is on the open list, `signoff/pending`, which `make test` prints at the end.

```
make sim     # the whole macro at tt: checkerboard and its inverse, printing errors, access time and power
make test    # pytest, then signoff run signoff/swdr16x16.toml, then the open list
```

Other targets: `make netlists` (xschem to `build/netlists/`), `make generated` (regenerates the typed-out SPICE and
the bench stimulus and checks that they match the committed files), `make trim` (the transistor-level trim search
over the eight codes at each corner, which writes `trim/codes.spice`; outside CI). CI runs `.ci/run`, which installs
what it uses and calls `make test`.

The CI run on a clean clone (`.ci/run`, empty HOME, 8 cores) took 48 minutes of wall time on 2026-12-24 and ended
SIGNOFF OPEN, with only the model, sequencer and flow rows open. signoff runs on four cores because each whole-macro run
holds about 4.7 GB, which is over the plan's bound of 2 GB (on the open list). The first whole-macro run (pattern,
12 cycles at tt) took 6,355 time points, 530 a cycle, and 22 minutes of CPU at a 10 ps step limit. With the 50 ps
limit the benches use now, a cycle takes about 126 time points, and the 20-cycle checkerboard took 803 s of CPU
(2,556 accepted time points) in a `signoff sim` run that shared the machine with other simulations.

## Repository

| Folder | Contents |
|---|---|
| cells/ | leaf cells, xschem |
| spice/ | column, decoders, array, top level and wire estimates; `spice/regular.py` types out the column and the array |
| layout/ | Magic Tcl scripts of the drawn column, one for each block and `column.tcl` to assemble them |
| benches/ | ngspice decks, one for each bench; `benches/stimulus.py` types out the whole-macro pin stimulus |
| swdr/ | Python measurements: waveform reading, readback checker, decoder check, trim pick and sweep checks |
| trim/ | the trim search and its generated code table |
| crossings/ | the crossing runs behind `make crossings` |
| signoff/ | the two sign-off configurations, the locked limits, and the open list |
| tests/ | pytest tests; `tests/cases/` holds test inputs we wrote, `tests/fixtures/` a results table that `signoff sim` wrote, `tests/faults/` the planted faults |
| doc/ | design review table, notes on design failures, the crossing table and the column plot |
