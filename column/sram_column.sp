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

* bitline wire estimate, 3.0 um a cell at 0.1 fF/um
cw_bl0 bl vss 0.3f
cw_bl1 bl vss 0.3f
cw_bl2 bl vss 0.3f
cw_bl3 bl vss 0.3f
cw_bl4 bl vss 0.3f
cw_bl5 bl vss 0.3f
cw_bl6 bl vss 0.3f
cw_bl7 bl vss 0.3f
cw_bl8 bl vss 0.3f
cw_bl9 bl vss 0.3f
cw_bl10 bl vss 0.3f
cw_bl11 bl vss 0.3f
cw_bl12 bl vss 0.3f
cw_bl13 bl vss 0.3f
cw_bl14 bl vss 0.3f
cw_bl15 bl vss 0.3f
cw_blb0 blb vss 0.3f
cw_blb1 blb vss 0.3f
cw_blb2 blb vss 0.3f
cw_blb3 blb vss 0.3f
cw_blb4 blb vss 0.3f
cw_blb5 blb vss 0.3f
cw_blb6 blb vss 0.3f
cw_blb7 blb vss 0.3f
cw_blb8 blb vss 0.3f
cw_blb9 blb vss 0.3f
cw_blb10 blb vss 0.3f
cw_blb11 blb vss 0.3f
cw_blb12 blb vss 0.3f
cw_blb13 blb vss 0.3f
cw_blb14 blb vss 0.3f
cw_blb15 blb vss 0.3f

* wordline and control wire estimate, 5.0 um across the column at 0.1 fF/um
cw_wwl0 wwl0 vss 0.5f
cw_wwl1 wwl1 vss 0.5f
cw_wwl2 wwl2 vss 0.5f
cw_wwl3 wwl3 vss 0.5f
cw_wwl4 wwl4 vss 0.5f
cw_wwl5 wwl5 vss 0.5f
cw_wwl6 wwl6 vss 0.5f
cw_wwl7 wwl7 vss 0.5f
cw_wwl8 wwl8 vss 0.5f
cw_wwl9 wwl9 vss 0.5f
cw_wwl10 wwl10 vss 0.5f
cw_wwl11 wwl11 vss 0.5f
cw_wwl12 wwl12 vss 0.5f
cw_wwl13 wwl13 vss 0.5f
cw_wwl14 wwl14 vss 0.5f
cw_wwl15 wwl15 vss 0.5f
cw_rwl0 rwl0 vss 0.5f
cw_rwl1 rwl1 vss 0.5f
cw_rwl2 rwl2 vss 0.5f
cw_rwl3 rwl3 vss 0.5f
cw_rwl4 rwl4 vss 0.5f
cw_rwl5 rwl5 vss 0.5f
cw_rwl6 rwl6 vss 0.5f
cw_rwl7 rwl7 vss 0.5f
cw_rwl8 rwl8 vss 0.5f
cw_rwl9 rwl9 vss 0.5f
cw_rwl10 rwl10 vss 0.5f
cw_rwl11 rwl11 vss 0.5f
cw_rwl12 rwl12 vss 0.5f
cw_rwl13 rwl13 vss 0.5f
cw_rwl14 rwl14 vss 0.5f
cw_rwl15 rwl15 vss 0.5f
cw_pre_b pre_b vss 0.5f
cw_blb_clr blb_clr vss 0.5f
cw_lat lat vss 0.5f
cw_wen wen vss 0.5f
.ends
