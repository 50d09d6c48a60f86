* Control lines that run along the sixteen columns, about 100 um of metal 2 each at 0.15 fF/um

.subckt control_wires sae pch_b wz_en vss
csae sae vss 15f
cpch pch_b vss 15f
cwzen wz_en vss 15f
.ends control_wires
