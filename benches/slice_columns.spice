* The three-column piece of the slice, with its neighbours' outputs loaded as the middle one's

* COLUMNS
* The neighbours write what the middle column writes, so all three WZ lines fall together.
xcol vss rwl1 rwl2 vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss wwl9 vss vss vss vss vss vss
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd ws9 vdd vdd vdd vdd vdd vdd
+ wd wd wd q_left q q_right wz_en pch_b sae vdd vddwz vss column3

xq_left q_left vss vss vdd vdd q_left_b sky130_fd_sc_hd__inv_2
xq_right q_right vss vss vdd vdd q_right_b sky130_fd_sc_hd__inv_2
