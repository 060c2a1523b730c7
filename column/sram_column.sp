* bit column of sram16x16

.include ../cell/sram7t_cell.sp
.include write_driver.sp
.include blb_sense.sp

.subckt sram_column bl blb wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b blb_clr lat wen wdata dout vdd vss
* cells, row 0 beside the periphery
xcell0 bl blb wwl0 rwl0 vdd vss sram7t_cell
xcell1 bl blb wwl1 rwl1 vdd vss sram7t_cell
xcell2 bl blb wwl2 rwl2 vdd vss sram7t_cell
xcell3 bl blb wwl3 rwl3 vdd vss sram7t_cell
xcell4 bl blb wwl4 rwl4 vdd vss sram7t_cell
xcell5 bl blb wwl5 rwl5 vdd vss sram7t_cell
xcell6 bl blb wwl6 rwl6 vdd vss sram7t_cell
xcell7 bl blb wwl7 rwl7 vdd vss sram7t_cell
xcell8 bl blb wwl8 rwl8 vdd vss sram7t_cell
xcell9 bl blb wwl9 rwl9 vdd vss sram7t_cell
xcell10 bl blb wwl10 rwl10 vdd vss sram7t_cell
xcell11 bl blb wwl11 rwl11 vdd vss sram7t_cell
xcell12 bl blb wwl12 rwl12 vdd vss sram7t_cell
xcell13 bl blb wwl13 rwl13 vdd vss sram7t_cell
xcell14 bl blb wwl14 rwl14 vdd vss sram7t_cell
xcell15 bl blb wwl15 rwl15 vdd vss sram7t_cell

* periphery
xwd bl blb wdata wen vdd vss write_driver
xsense blb pre_b blb_clr lat dout vdd vss blb_sense

.ends
