* CONTROL LINES
* sae, pch_b and wz_en are drawn across each column on metal 1, so the extracted columns hold their capacitance
* inside the array. What stays here is the stretch from the control block to the first column, about 20 um of
* metal 2 each, and the pch_b return from the far column to the read enable, 100 um. The resistance of pch_b along
* the array (88 um of metal 1, about 80 ohm) is lumped with the return.

.subckt control_wires sae pch_b pch_far wz_en wzr vss
csae sae vss 3f
cpch pch_b vss 3f
rpch pch_b pch_far sky130_fd_pr__res_generic_m1 w=0.14 l=188
cpch_far pch_far vss 15f
cwzen wz_en vss 3f

* WZ REPLICA LINE
* The read control's replica of a column's WZ line. Its wiring stands for the 37.2 fF that an inner column of the
* extracted array carries on WZ, and the cells' junctions are a device inside read_ctrl.
cwzr wzr vss 37.2f
.ends control_wires
