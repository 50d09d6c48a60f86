* One column: sixteen SWDR cells, read precharge, WZ driver and sense amplifier

.subckt column
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ ws0 ws1 ws2 ws3 ws4 ws5 ws6 ws7 ws8 ws9 ws10 ws11 ws12 ws13 ws14 ws15
+ d wz_en pch_b sae q wz wz_nb vdd vddwz vss

* CELLS
xcell0 rbl_cells rblb_cells wz_cells rwl0 wwl0 ws0 vdd vss swdr_cell
xcell1 rbl_cells rblb_cells wz_cells rwl1 wwl1 ws1 vdd vss swdr_cell
xcell2 rbl_cells rblb_cells wz_cells rwl2 wwl2 ws2 vdd vss swdr_cell
xcell3 rbl_cells rblb_cells wz_cells rwl3 wwl3 ws3 vdd vss swdr_cell
xcell4 rbl_cells rblb_cells wz_cells rwl4 wwl4 ws4 vdd vss swdr_cell
xcell5 rbl_cells rblb_cells wz_cells rwl5 wwl5 ws5 vdd vss swdr_cell
xcell6 rbl_cells rblb_cells wz_cells rwl6 wwl6 ws6 vdd vss swdr_cell
xcell7 rbl_cells rblb_cells wz_cells rwl7 wwl7 ws7 vdd vss swdr_cell
xcell8 rbl_cells rblb_cells wz_cells rwl8 wwl8 ws8 vdd vss swdr_cell
xcell9 rbl_cells rblb_cells wz_cells rwl9 wwl9 ws9 vdd vss swdr_cell
xcell10 rbl_cells rblb_cells wz_cells rwl10 wwl10 ws10 vdd vss swdr_cell
xcell11 rbl_cells rblb_cells wz_cells rwl11 wwl11 ws11 vdd vss swdr_cell
xcell12 rbl_cells rblb_cells wz_cells rwl12 wwl12 ws12 vdd vss swdr_cell
xcell13 rbl_cells rblb_cells wz_cells rwl13 wwl13 ws13 vdd vss swdr_cell
xcell14 rbl_cells rblb_cells wz_cells rwl14 wwl14 ws14 vdd vss swdr_cell
xcell15 rbl_cells rblb_cells wz_cells rwl15 wwl15 ws15 vdd vss swdr_cell

* PERIPHERY
xprecharge rbl rblb pch_b vdd rbl_precharge
xwz d wz_en wz vdd vddwz vss wz_driver
xsense rbl rblb sae q vdd vss sense_amp

* WIRES
xwires rbl rbl_cells rblb rblb_cells wz wz_cells wz_nb vss column_wires

.ends column
