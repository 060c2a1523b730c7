* sense inverter trip on one column
.param vdd=1.8
.include ../column/sram_column.sp

vsupply vdd 0 {vdd}
vground vss 0 0

xcol bl blb wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_b blb_clr lat wen wdata dout vdd vss sram_column

* hold every wordline low
vwwl0 wwl0 0 0
vwwl1 wwl1 0 0
vwwl2 wwl2 0 0
vwwl3 wwl3 0 0
vwwl4 wwl4 0 0
vwwl5 wwl5 0 0
vwwl6 wwl6 0 0
vwwl7 wwl7 0 0
vwwl8 wwl8 0 0
vwwl9 wwl9 0 0
vwwl10 wwl10 0 0
vwwl11 wwl11 0 0
vwwl12 wwl12 0 0
vwwl13 wwl13 0 0
vwwl14 wwl14 0 0
vwwl15 wwl15 0 0
vrwl0 rwl0 0 0
vrwl1 rwl1 0 0
vrwl2 rwl2 0 0
vrwl3 rwl3 0 0
vrwl4 rwl4 0 0
vrwl5 rwl5 0 0
vrwl6 rwl6 0 0
vrwl7 rwl7 0 0
vrwl8 rwl8 0 0
vrwl9 rwl9 0 0
vrwl10 rwl10 0 0
vrwl11 rwl11 0 0
vrwl12 rwl12 0 0
vrwl13 rwl13 0 0
vrwl14 rwl14 0 0
vrwl15 rwl15 0 0

* hold precharge, clamp, capture and write off
* BL has no source, since the write driver holds it low while wen is low, as in the macro.
vpre_b pre_b 0 {vdd}
vblb_clr blb_clr 0 0
vlat lat 0 0
vwen wen 0 0
vwdata wdata 0 0

* drive BLB from the sweep source
vblb blb 0 0

.control
* read the supply of this corner
save vdd blb xcol.xsense.sense_out
op
let supply = v(vdd)
let half = supply / 2
* Keep the levels as variables, because the vectors of the op plot are out of reach in the sweep's plot.
set top = $&supply
set middle = $&half

* sweep BLB up in steps of 1 mV
dc vblb 0 $top 1m

* find BLB where the sense output crosses half of VDD
meas dc trip_level find v(blb) when v(xcol.xsense.sense_out)=$middle cross=1
let trip_frac = trip_level / $top
print trip_frac
.endc
.end
