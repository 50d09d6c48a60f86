Design review findings
======================

The plan was reviewed before design work by reviewers who had no part in it, and again later by reading the plan and
the specification. Each finding below names the case that fails, how bad it is, what the design does about it, and
the bench or run that covers it. Findings R1 to R17 come from the first review, S1 to S5 from the second, T1 to T7 from the review of
the first whole macro, which read its netlists and the waveforms of its CI run, and U1 and U2 from runs of the
pattern and the slice at a finer step and with the aggressor moved, made while the model was fitted. V1 to V10 come
from a review of stages 2 and 3 that read the netlists, the layout scripts and the extraction of a CI run and made
small runs on that extraction, and P1 to P5 from the review of the plan for the drawn core. W1 was found by reading
the model bench's deck after stage 4, and X1 by whole-macro runs at ss with other clk drivers and rdata loads. Where a
covering bench is not built yet, the finding stays on the open list (signoff/pending) until it is.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The kit's skewed corners were swapped: fs has the slowest NMOS, so the cold write case was never run.
     - High
     - Locked corners put fs at 1.62 V, 0 C and sf at 1.62 V, 85 C.
     - Every row runs all five corners; write at fs.
   * - R2
     - A 30 to 50 mV trim step cannot restore 100 mV after the guard step, and the search and model used different
       pass rules.
     - High
     - One pass rule (45 mV at sae) for the search and the model. In the nominal slice sweep code 1 adds 93 mV or
       more to code 0, and codes 2 to 5 add 150 mV or more each. At ss codes 6 and 7 add nothing, because the
       second read's differential saturates near 1 V.
     - slice (bitline_diff); trim sweep recorded by ``make trim``.
   * - R3
     - Minimum read devices slew the bitline at 2 to 4 mV/ps, so every corner picks code 1 and the trim is inert.
     - High
     - Long read access devices (L = 0.5 um). The replica is a full column of sixteen cells read at once, behind a
       copy of the last two wordline driver stages. Code 0 gives 34 to 44 mV (nominal slice sweep), below the 45 mV
       rule at every corner, and every corner picks code 2.
     - slice and the trim sweep recorded by ``make trim``; trim_guard.
   * - R4
     - Minimum NMOS threshold sigma is 55 mV, four times the plan's first figure.
     - High
     - Long read devices, N4 and Inv-A sized with mismatch margin, SNM budget with a mean near 170 mV.
     - snm (40 samples), slice (30 samples), write_mc.
   * - R5
     - WZ restored before the far end of WWL falls writes a stored 1 back to 0.
     - High
     - WZ enable is held by an OR of the sixteen far-end write wordlines (wwl_or16), so WZ rises only after every
       WWL is low.
     - write prints wz_gap_ps over all four patterns at five corners.
   * - R6
     - The WZ energy ratio is near 0.2, not 0.05, and any timing gate on vddwz adds to both writes.
     - Medium
     - Only the WZ pull-up, pull-down and the per-bit gate are on vddwz; B and the tail node are kept small.
     - wz_energy at tt.
   * - R7
     - WZ couples about 0.3 V into an unshielded read bitline.
     - High
     - Supply track between WZ and each bitline, drawn in the column layout; WZ falls before pch_b rises because
       the read pulse starts two long-channel stages after the write pulse.
     - slice with aggressor writes; pattern's wz_window_gap_ps, held to 100 ps by the project's row wz_window (T4).
   * - R8
     - A March that reads and writes one word in one cycle passes on a model that samples old data.
     - High
     - Same-word read and write is outside the specification; the readback checker refuses such a stimulus. The
       model drives the word and rdata to X on a same-word read and write. The sequencer reads word i in one cycle
       and writes it in the next, beside the read of word i+1, with a bubble where March elements meet.
     - The sequencer bench checks every cycle for a read and a write of one word and fails on any X. `make march`
       replays the sequencer's own pins (its bench on the ss fit: up w0, the whole up r0,w1 with each write beside
       the next read, and four reads of up r1,w0) on the whole macro at ss with the extracted column, outside CI.
       On commit 5f9bbd7: 0 errors over 336 bits at code 0 and at code 1, access 3.13 and 3.20 ns. The schedule
       that R8 rules out (each word of up r0,w1 read and written in one cycle) replayed beside it on commit bb2f758:
       256 of 336 bits wrong against the old word at both codes, every such read returning the word being written,
       so the March's r0 fails at every code as the review expects.
   * - R9
     - The model's rows could not fail and a trim-bit swap moved nothing.
     - Medium
     - The model bench compares the model's access with a fresh whole-macro read at the committed code, fits all
       eight codes and prints the worst residual in steps. trim/codes.spice is committed (written by `make trim`
       from the sequencer on the committed fits) and never rewritten in CI.
     - model_access and model_trim_code at five corners; the project's row model_fit (a quarter step); the planted
       swap of trim bits 0 and 1 (tests/faults/trim_bits_swapped.patch) fails model_fit at every corner.
   * - R10
     - The planted WS/WWL ordering slip does not fail write_1to0.
     - Medium
     - write prints ws_lead_ps, held to 50 ps or more by the project's row ws_lead.
     - Planted fault tests/faults/wwl_from_row_select.patch fails spec:ws_lead.
   * - R11
     - The layout fault had no DRC or LVS check to fail.
     - Medium
     - The drawn column has its own configuration of kind analog, signoff/swdr_column.toml, with DRC, LVS and
       extraction.
     - Planted fault tests/faults/n4_via_on_shield.patch (N4's via on the vss shield track) fails lvs.
   * - R12
     - Read access at ss assumed a fast register, and CI time was short of its own rate.
     - Medium
     - Registers budgeted at 0.75 ns at ss; whole-macro runs held to 12 cycles (20 at typical). A whole-macro run
       peaks at 3.70 GB, over our budget of 2 GB, so signoff runs four at a time; three attempts showed the bound out
       of reach with the kit's models in ngspice, and it stays on the open list as unmet.
     - pattern at five corners and at ss with code 7 (recorded); CI wall time recorded in the README.
   * - R13
     - A minimum N4 cannot write a 0 within 1.5 ns when cold.
     - High
     - N4 is the write lever and starts at 0.84 um or more.
     - write at five corners, worst at ss.
   * - R14
     - The detector and sae driver delay let code 0 develop far too much differential.
     - High
     - The replica wordline leads RWL by about the detector and driver delay, and sixteen replica cells take RBLR
       down to the detector's trip point (about 0.7 V) in about 100 ps. Trim loads are switched by transmission
       gates.
     - slice and the trim sweep.
   * - R15
     - WZ falling beside the bitline that must stay high subtracts up to 320 mV.
     - High
     - Aggressor writes of both values in the slice bench on the extracted column. The neighbouring column's WZ
       lies behind that column's own vss track, so the slice no longer drives it.
     - slice, signed differential, five corners.
   * - R16
     - Benches could miss what their rows claim.
     - Medium
     - Access time on every toggling bit on both edges from clk at the pin; settle fails when nothing flips; the
       smaller SNM lobe; signed differential; power of vdd and vddwz only.
     - The benches named.
   * - R17
     - A read-disabled cycle and a stale address can corrupt state.
     - High
     - Replica and sae fire only on a read; the write pulse starts two long-channel stages after clk, past the
       flops' clock-to-output.
     - pattern: a cycle with re low; writes to words 5 then 10 and 0 then 15 with the earlier word read back.
   * - S1
     - On silicon a code passes as soon as the differential beats that die's own worst offset, so first pass plus one
       can leave about 90 mV.
     - High
     - The differential at code 1, which a die latches when code 0 passes against its own offset, is held to 100 mV
       under mismatch at every corner by the project's row trim_guard. Codes 2 to 5 add at least 150 mV each.
     - slice (trim_guard, 30 samples, five corners).
   * - S2
     - No bench measured the sense amplifier offset that the 45 mV pass rule rests on.
     - High
     - Offset bench with mismatch; the project's row sa_offset holds sigma to 15 mV.
     - sa_offset (30 samples, five corners).
   * - S3
     - The 1-to-0 write was never simulated with mismatch; a weak cell may not flip before the tail returns.
     - High
     - Mismatch run of the 1-to-0 write at 45 % duty at fs and ss; the project's row write_1to0_mismatch holds the
       mean plus three sigma to 1.5 ns, and a sample that never flips gives no value.
     - write_mc (30 samples at fs and ss).
   * - S4
     - A write decoder that selects two rows passes every transistor bench.
     - High
     - Both decoders stepped through all 16 addresses; the project's row decoder_rows allows no wrong pulse, and
       decoder_ws_lead holds the WS lead over every row.
     - decoder, five corners.
   * - S5
     - Macro pin timing is undefined, so the sequencer's flow can leave rdata unconstrained.
     - Medium
     - Setup and hold of 0.5 ns at every input pin. The pattern bench drives each pin at those limits, with the
       complement outside them. The flow's SDC gives rdata an input delay of 3.5 ns (the read access limit) and the
       sequencer's outputs the macro's setup and hold as output delays.
     - pins bench with the project's rows pin_setup and pin_hold; pattern_pin_setup and pattern_pin_hold; flow_setup
       and flow_hold.
   * - T1
     - The precharge races the read wordline. At tt the far end of RWL1 was at 0.9 V at 2.381 ns while pch_b
       reached 1.5 V only at 2.431 ns, because both came from independent delay chains off rp.
     - High
     - The sixteen RWL drivers are inhibited by a NAND of the far end of pch_b and the inverted sae (read_enable),
       and the replica wordline starts from a NAND of rp and the same far end. pch_b is driven by one inverter
       from its NOR. The order holds by construction (doc/notes/precharge-rwl-race.md).
     - slice prints pch_rwl_margin_ps; the project's row pch_rwl_margin holds it to 30 ps over 30 samples at
       five corners.
   * - T2
     - The read pulse outlives the decision. RWL fell 594 ps after sae, the low bitline reached 0.14 V and the
       selected cell's high node dipped to 1.74 V.
     - Medium
     - sae raises the RWL drivers' inhibit through read_enable, so RWL falls about 300 ps after sae.
     - slice prints cell_dip_mv (printed, not judged).
   * - T3
     - No bench checked the sense amplifier's decision at the least differential, and sa_offset drove its inputs
       through 2 kOhm, which restores the kickback.
     - High
     - slice compares the captured rdata with the stored word at the trimmed code and at code 1. sa_offset presets
       its inputs with the real rbl_precharge and steps them through coupling capacitors, so they float while the
       latch decides, and takes the offset from the bitlines themselves.
     - The project's row slice_read (30 samples, five corners); sa_offset (30 samples, five corners).
   * - T4
     - pattern's WZ window gap was printed but judged by no row, and the whole-macro benches ran at 50 % duty.
     - Medium
     - The whole-macro stimulus runs at 45 % duty, the least that the macro is specified for.
     - The project's row wz_window (at least 100 ps, pattern at five corners).
   * - T5
     - write_mc could pass a write that flips back, since the settle time is taken at the last entry into the band.
     - Medium
     - write_mc reads both storage nodes after each write.
     - The project's row write_mc_final (30 samples at fs and ss).
   * - T6
     - The trim pick turns on a few millivolts: code 0 sat 1 to 11 mV below the 45 mV pass rule at every corner.
     - Medium
     - With the read wordline gated by the precharge (T1) and the extracted column, code 0 gives 111 to 127 mV at the
       five corners and 93 to 124 mV at the crossings, so the nearest code lies 66 to 82 mV above the pass rule at the
       corners and 48 to 79 mV above it at the crossings. Every corner picks code 1 (189 to 252 mV). trim/search.py
       and crossings/run.py print the nearest code and its distance.
     - make trim and make crossings (recorded in README.md and doc/crossings.md).
   * - T7
     - The replica bitline swings below ground after each read (-0.11 V at code 2, -0.25 V at code 0, tt).
     - Low
     - Checked rather than mended. The swing comes after sae, so it cannot move sae in that read, and RBLR is
       precharged again long before the next. With the extracted column the least RBLR was -0.19 V at the trimmed
       code (ff with high RC at 85 C, 30 samples) and -0.28 V over all eight codes (same crossing, nominal sweep),
       short of the forward bias of the junctions on RBLR (make crossings on commit 6b653d2, rblr_min_mv in the slice
       runs' logs).
     - slice prints rblr_min_mv at every corner.
   * - U1
     - The pattern at ff with a 25 ps step reads 16 bits wrong; at CI's 50 ps step it reads 0 wrong. sae fires
       about 50 ps before RWL of the read word, because rwl_off, the inhibit of the sixteen RWL drivers, falls 185 ps
       after pch_far while the replica starts from pch_far. The slice loads rwl_off with two drivers only, so its
       rows and the trim pick do not hold for the macro (-1.3 mV at code 1, ff, with the full load).
     - High
     - read_enable's NAND widened (8 um pull-downs and pull-ups, two of them later set to 4 and 7.5 um, U3) and its
       sae inverter doubled, so rwl_off falls in time; wider pull-downs let RWL rise before the far end of pch_b. The
       slice loads rwl_off with the other fourteen drivers' inhibit gates. Slice at ff with mismatch: 125 mV at code
       1 and a pch_rwl_margin of 39 ps in CI of 2921c4a, 130 mV and 43 ps after U3 in CI of fc5f527
       (doc/notes/pattern-ff-fine-step.md).
     - slice rows at five corners with the full load; pattern at ff with a 25 ps step, run outside CI.
   * - U2
     - The slice's aggressor write of a 1 sits beside the read of a 1, but WZ couples into rblb (1.62 fF against
       0.055 fF into rbl), which must stay high on the read of a 0.
     - Medium
     - The slice now writes a 1 into word 9 in both cycles, so WZ falls during the read of the 1 and during the read
       of the 0. Nominal, the read of the 0 keeps 226 mV at ff and 331 mV at ss, above the read of the 1.
     - slice (bitline_diff, slice_read and the other slice rows, 30 samples, five corners).
   * - U3
     - The first crossing run after U1's fix missed pch_rwl_margin at ff with high RC at 85 C: 28.8 ps (sample 13)
       against 30 ps. At high wire resistance pch_far's rise from mid-supply, where read_enable's NAND switches, to
       90 % grows, while the path from the NAND to RWL does not.
     - Medium
     - read_enable's M3, the PMOS that pch_far drives, from 8 to 4 um, which sharpens pch_far's edge, and M5 from 8
       to 7.5 um, which raises the switching point a little. Slice with 30 samples at ff, ff with high RC and ff at
       1.62 V: margin at least 35.1 ps, differential at least 112.9 mV; pattern at ff 0 errors and wz_window
       102.6 ps (doc/notes/pch-rwl-margin-high-rc.md, where the attempts that failed are listed).
     - make crossings (every row at six crossings); pattern at ff with a 25 ps step, outside CI.
   * - V1
     - WZ coupled into rblb alone: C(wz, rblb) 1.62 fF against C(wz, rbl) 0.055 fF in the extracted column, because
       N4 and its strap lie under the rblb track. A WZ fall with the bitlines floating moved rblb by 125 mV at ff,
       the whole trimmed differential, so correct reads rested on wz_window alone.
     - High
     - A WZ island beside the rbl track in every cell: C(wz, rbl) 1.611 fF and C(wz, rblb) 1.621 fF in the extracted
       column, rbl and rblb 15.99 and 16.01 fF. WZ grows from 24.6 to 36.7 fF
       (doc/notes/wz-coupling-one-sided.md). With WZ falling while the bitlines float and rising with sae, under
       the product's read timing, the middle column of the drawn piece loses or gains at most 7.03 mV (sf, CI run
       of commit a7e7b44), mostly from the left neighbour's WZ.
     - wz_in_window and wz_in_window_reads (wz_coupling bench, five corners); swdr_column LVS and column_function.
   * - V2
     - wz_window at ff, 1.98 V, 0 C, RC low gave 85.9 ps against 100 ps, taken at half supply at the control block.
       Taken where it acts (WZ between 10 % and 90 % against pch_b passing vdd - |Vtp|) it was 75.7 ps there and
       88.5 ps at ss.
     - High
     - The gap is measured where it acts, with |Vtp| from a copy of the precharge PMOS at the corner. The precharge
       release waits for a replica of a column's WZ fall built from copies of the write path (read_ctrl), and in a
       write WZ is held until the far end of pch_b has fallen (write_ctrl). On the column extraction: 162.8 ps at
       the fast cold crossing, 216.8 ps at ss, 190.9 ps at ff (doc/notes/wz-window-float-point.md). The replica
       line is sized for the array's 37.2 fF of WZ.
     - pattern (wz_window, five corners); make crossings (ff_cold_rc_low runs the pattern).
   * - V3
     - Neighbouring columns were not simulated. Two drawn columns side by side give C(col0.rblb, col1.rbl) = 2.8 fF,
       and the edge columns have one neighbour where the others have two.
     - High
     - layout/array.tcl draws the array with a vss track on every column boundary and at both edges, which cuts the
       neighbour's bitline coupling to 0.80 fF, and a dummy track tied to vdd beyond each edge. The slice holds a
       drawn three-column piece from the same script, and every whole-macro bench simulates the array's extraction.
       The left neighbour's WZ still reaches rbl through N4's diffusion (0.080 fF, nothing on rblb), and column 0's
       rbl and column 15's rblb carry 0.3 fF less than an inner column's.
     - slice, wz_coupling, every whole-macro bench; array_function in swdr_core.
   * - V4
     - vdd was not one net in the drawn column: cell and periphery PMOS met only through the N-well, and
       joined = ["vdd"] let LVS accept it.
     - Medium
     - The array has vdd and vss straps on metal 2 at both edges that take every row's vdd line and vss rail and
       the periphery's rails. swdr_core joins no port and its LVS passes. The column alone keeps joined = ["vdd"],
       with a comment that the array's straps join it.
     - swdr_core lvs (array, column3).
   * - V5
     - The replica timer held ideal loads inside its leaf: 10 fF on the replica wordline where an extracted RWL
       carries 34 to 39 fF, 8 fF on RBLR against a bitline's 16 fF, and none on rwl_off.
     - Medium
     - The estimates moved to spice/replica_wires.spice, sized from the array's extraction: 42.3 fF and 88 um of
       metal 3 on the replica wordline, 19.2 fF and 44 um of metal 2 on RBLR, 13.5 fF and 45 um of metal 1 on
       rwl_off. sae comes later, so every code's differential grows (doc/notes/replica-wire-estimates.md).
     - slice, pattern (read_access), replica bench; the next stage draws the replica.
   * - V6
     - At ss, 1.62 V, 0 and 85 C, RBLR and the trim units were not restored between two reads 5 ns apart: at code 7
       sae came 1,353 and then 785 ps after the far end of pch_b, and the second read's differential fell from
       code 4 upwards.
     - High
     - RBLR and each trim unit have their own precharge, enabled from the detector reset's NOR of rp and pch_b. Both
       reads agree within 1 ps at every code and corner, and the restore ends 0.93 ns into a 1.65 ns window at ss
       code 7 (doc/notes/replica-restore-at-ss.md).
     - replica_order (replica bench, both reads, five corners; 3 order errors on the old circuit); model_dv_rises
       over both reads of the model bench.
   * - V7
     - After the read_enable change code 0 sat 13 mV above the 45 mV rule at ff_hot_low, against T6's 20 mV.
     - Medium
     - With the replica's wire loads (V5) and the array's bitlines, code 0 lies 47 to 74 mV above the rule at the
       five corners (make trim-search on the circuits of commit 0f62c09, nominal, the worse neighbour pattern), so
       no code is within 20 mV of it there. At the crossings code 0 is at least 36 mV above the rule (ff at 1.62 V
       and 85 C, make crossings on the circuits of commit 0f62c09, doc/crossings.md).
     - make trim-search and make crossings (nominal sweep over the eight codes at every corner and crossing).
   * - V8
     - The read pass rule was typed in three places (model fit, trim search, plots), and nothing tied it to the
       sense amplifier's offset.
     - Low
     - RULE_MV is defined once in swdr/trim.py as three sigma of the 15 mV offset budget, and the others import it.
       The model bench prints the corner's offset sigma over eight seeds beside its pick (8.88 mV at tt).
     - model (sa_offset_sigma_mv); sa_offset; tests/test_model_fit.py.
   * - V9
     - With only code 6 passing, the sequencer latched 7 with flag low, so a die with no trim headroom was not
       marked.
     - Medium
     - flag is raised whenever the latched code is 7. The bench's and the driver's expected picks follow. The case
       model_only6 is added, and model_code6_first now expects the flag.
     - sequencer (0 failures; the old RTL fails 2); the guard fault is still caught (13 failures).
   * - V10
     - Documents and tools: ss access misstated, pin_setup's corner, the DRC claim, a 25 ps rerun without its
       commit, 55 % duty never run, energy pattern errors held by no row, code_delta read from comments, a silent
       make sim, and a March replay on circuits since changed.
     - Low
     - Sentences corrected. The pattern at 55 % at ss and ff read 0 errors with an unchanged wz_window gap (170.0
       and 102.6 ps), so the range stands (doc/notes/clock-duty-55.md). code_delta reads the .param. make logs each
       step under build/logs. The March replay is repeated on the current circuits (README).
     - model_energy_patterns; model_trim_code; pattern at 55 % outside CI; make march.
   * - P1
     - Drawn neighbours from the whole array would take about 74 s a slice sample against 8 s, about 11,100 s for
       the 150 locked samples.
     - High
     - The slice holds the three-column piece (column3), listed in swdr_core for DRC and LVS. A nominal slice run
       with both neighbour patterns takes 22 s at tt.
     - CI user CPU recorded in the README.
   * - P2
     - Opposite data in the neighbours is the harmless case: without mirroring, the line beside a column's high
       bitline falls only when the neighbour reads the same data.
     - Medium
     - The slice runs the trimmed code with the neighbours holding the same data and the opposite data and keeps
       the worse. Nominal, the same data is worse by 8 to 12 mV at every corner.
     - slice (bitline_diff, trim_guard, slice_read), 30 samples, five corners.
   * - P3
     - Once the replica is drawn, the trim-swap fault on its schematic alone leaves the extraction unchanged.
     - Medium
     - Not yet due: the replica is still simulated from its schematic. When it is drawn, the fault patches its
       layout script too.
     - The trim_bits_swapped fault (model_fit); listed in signoff/pending for the next stage.
   * - P4
     - Balancing only the column's own WZ within 0.1 fF misses the 10 mV row once the neighbours' WZ is counted.
     - Medium
     - The own WZ is balanced within 0.010 fF. The left neighbour's 0.080 fF into rbl remains, and is the worst case
       of the WZ coupling bench (at most 7.03 mV over the five corners, sf, CI run of commit a7e7b44).
     - wz_in_window, five corners.
   * - P5
     - The work order for the drawn core does not fit one session.
     - Low
     - The replica timer and the row drivers are drawn in the next stage.
     - None: a matter of scope.
   * - W1
     - The model bench, a command bench, was handed the extracted netlists of the column alone, so its codes run held
       three extracted columns with no coupling between them and its whole-macro read an array of sixteen, while
       every deck bench simulated the drawn three-column piece and array. At tt its fitted differential was 13 to
       14 % above the drawn blocks' (code 1 226.9 against 195.7 mV).
     - Medium
     - The bench lists column3 and array, model/run.py maps probes to the flat names of their extraction, and the
       five corners' fits are regenerated (doc/notes/model-bench-drawn-blocks.md).
     - model_fit, model_dv_rises, model_access, model_read and model_trim_code, five corners.
   * - X1
     - Access, setup and hold were given without their clk drive and rdata load. At ss a heavier load or softer
       edge can exceed 3.5 ns.
     - Medium
     - Named under the datasheet's Pin timing.
     - read_access (pattern), pin_setup and pin_hold (pins).
