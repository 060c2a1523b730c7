* replica-bitline sense timing

.include ../cell/sram7t_cell.sp
.include ../column/write_driver.sp
.include ../column/blb_sense.sp

* inverter of the timing path
.subckt sense_timing_inv in out vdd vss
xmp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* current-starved inverter
* The starving devices take their gates from the rails, so the line needs no bias
* network and draws no static current.
.subckt sense_timing_starved in out vdd vss
xmp_starve top vss vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ limits the reset edge only
xmp out in top vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn out in foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_starve foot vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the step of the timed edge
.ends

* one trim step, a starved inverter and a plain one
.subckt sense_timing_step in out vdd vss
xstarve in mid vdd vss sense_timing_starved
xrestore mid out vdd vss sense_timing_inv
.ends

* one-hot select line, high when every input is low
.subckt sense_timing_nor3 a b c y vdd vss
xmpa pa a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpb pb b pa vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpc y c pb vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* select branch of the tap mux
.subckt sense_timing_branch node sel tap foot vss
xmsel node sel mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select on the node side, so an unselected tap shares no charge with it
xmtap mid tap foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

.subckt sense_timing rwl_en trim0 trim1 trim2 sae vdd vss

* drive the replica row
* Two stages against the decoder's four, so the replica starts ahead of the selected row.
xrow_in rwl_en rrwl_b vdd vss sense_timing_inv
xmp_row rrwl rrwl_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same as a wordline driver
xmn_row rrwl rrwl_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as a wordline driver

* replica row, two reading cells and fourteen dummies
xrow0 rbl rrwl vdd vss sram7t_replica
xrow1 rbl rrwl vdd vss sram7t_replica
xrow2 vss rrwl vdd vss sram7t_dummy
xrow3 vss rrwl vdd vss sram7t_dummy
xrow4 vss rrwl vdd vss sram7t_dummy
xrow5 vss rrwl vdd vss sram7t_dummy
xrow6 vss rrwl vdd vss sram7t_dummy
xrow7 vss rrwl vdd vss sram7t_dummy
xrow8 vss rrwl vdd vss sram7t_dummy
xrow9 vss rrwl vdd vss sram7t_dummy
xrow10 vss rrwl vdd vss sram7t_dummy
xrow11 vss rrwl vdd vss sram7t_dummy
xrow12 vss rrwl vdd vss sram7t_dummy
xrow13 vss rrwl vdd vss sram7t_dummy
xrow14 vss rrwl vdd vss sram7t_dummy
xrow15 vss rrwl vdd vss sram7t_dummy

* replica row wire, 2.62 fF a column: RWL wiring of the extracted sram_column (2.62 fF
* on each of rwl0 to rwl15, Magic, capacitance only)
cw_rrwl0 rrwl vss 2.62f
cw_rrwl1 rrwl vss 2.62f
cw_rrwl2 rrwl vss 2.62f
cw_rrwl3 rrwl vss 2.62f
cw_rrwl4 rrwl vss 2.62f
cw_rrwl5 rrwl vss 2.62f
cw_rrwl6 rrwl vss 2.62f
cw_rrwl7 rrwl vss 2.62f
cw_rrwl8 rrwl vss 2.62f
cw_rrwl9 rrwl vss 2.62f
cw_rrwl10 rrwl vss 2.62f
cw_rrwl11 rrwl vss 2.62f
cw_rrwl12 rrwl vss 2.62f
cw_rrwl13 rrwl vss 2.62f
cw_rrwl14 rrwl vss 2.62f
cw_rrwl15 rrwl vss 2.62f

* replica bitline, loaded like two columns
* Two reading cells on two columns' load discharge it at a column's rate. A weak cell of
* the array, which the search at 1.8 V and 27 C does not see, is covered by the capture
* latches, which stay open for the lat pulse after sae. The unselected positions are
* replica cells with their RWL grounded, so each one has the junctions of a real cell and
* leaks through an off footer only.
xload0 rbl vss vdd vss sram7t_replica
xload1 rbl vss vdd vss sram7t_replica
xload2 rbl vss vdd vss sram7t_replica
xload3 rbl vss vdd vss sram7t_replica
xload4 rbl vss vdd vss sram7t_replica
xload5 rbl vss vdd vss sram7t_replica
xload6 rbl vss vdd vss sram7t_replica
xload7 rbl vss vdd vss sram7t_replica
xload8 rbl vss vdd vss sram7t_replica
xload9 rbl vss vdd vss sram7t_replica
xload10 rbl vss vdd vss sram7t_replica
xload11 rbl vss vdd vss sram7t_replica
xload12 rbl vss vdd vss sram7t_replica
xload13 rbl vss vdd vss sram7t_replica
xload14 rbl vss vdd vss sram7t_replica
xload15 rbl vss vdd vss sram7t_replica
xload16 rbl vss vdd vss sram7t_replica
xload17 rbl vss vdd vss sram7t_replica
xload18 rbl vss vdd vss sram7t_replica
xload19 rbl vss vdd vss sram7t_replica
xload20 rbl vss vdd vss sram7t_replica
xload21 rbl vss vdd vss sram7t_replica
xload22 rbl vss vdd vss sram7t_replica
xload23 rbl vss vdd vss sram7t_replica
xload24 rbl vss vdd vss sram7t_replica
xload25 rbl vss vdd vss sram7t_replica
xload26 rbl vss vdd vss sram7t_replica
xload27 rbl vss vdd vss sram7t_replica
xload28 rbl vss vdd vss sram7t_replica
xload29 rbl vss vdd vss sram7t_replica
xwd0 rbl_wd0 rbl vss vss vdd vss write_driver
xwd1 rbl_wd1 rbl vss vss vdd vss write_driver
xmclr0 rbl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp copy, held off
xmclr1 rbl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp copy, held off
xsense_load0 rbl sense_load0 vdd vss sense_inv

* replica bitline wire, 1.44 fF a cell: BLB wiring of the extracted sram_column (23.0 fF
* over 16 cells, Magic, capacitance only), twice over for the two columns
cw_rbl0 rbl vss 1.44f
cw_rbl1 rbl vss 1.44f
cw_rbl2 rbl vss 1.44f
cw_rbl3 rbl vss 1.44f
cw_rbl4 rbl vss 1.44f
cw_rbl5 rbl vss 1.44f
cw_rbl6 rbl vss 1.44f
cw_rbl7 rbl vss 1.44f
cw_rbl8 rbl vss 1.44f
cw_rbl9 rbl vss 1.44f
cw_rbl10 rbl vss 1.44f
cw_rbl11 rbl vss 1.44f
cw_rbl12 rbl vss 1.44f
cw_rbl13 rbl vss 1.44f
cw_rbl14 rbl vss 1.44f
cw_rbl15 rbl vss 1.44f
cw_rbl16 rbl vss 1.44f
cw_rbl17 rbl vss 1.44f
cw_rbl18 rbl vss 1.44f
cw_rbl19 rbl vss 1.44f
cw_rbl20 rbl vss 1.44f
cw_rbl21 rbl vss 1.44f
cw_rbl22 rbl vss 1.44f
cw_rbl23 rbl vss 1.44f
cw_rbl24 rbl vss 1.44f
cw_rbl25 rbl vss 1.44f
cw_rbl26 rbl vss 1.44f
cw_rbl27 rbl vss 1.44f
cw_rbl28 rbl vss 1.44f
cw_rbl29 rbl vss 1.44f
cw_rbl30 rbl vss 1.44f
cw_rbl31 rbl vss 1.44f

* precharge the replica whenever rwl_en is low
* The replica is re-armed by rwl_en alone, so an access that powers up stuck on is
* ended by the control and the next read finds the replica high.
xmpre0 rbl rwl_en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as a column precharge
xmpre1 rbl rwl_en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as a column precharge

* detect the replica bitline with a copy of the sense path
* det is the copy of a column's sense output: the same inverter, loaded by copies of the two
* data gates of the capture latch, which are all that a column's sense output drives; the first
* step and branch of the delay line load it further, so the copy trips no earlier than a column.
xdetect rbl det vdd vss sense_inv
xmdet_n vss det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the latch's NMOS data gate
xmdet_p vdd det vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the latch's PMOS data gate

* delay line of seven equal steps
* Every tap drives one select branch and the next step, so every step sees the same load.
xstep1 det tap1 vdd vss sense_timing_step
xstep2 tap1 tap2 vdd vss sense_timing_step
xstep3 tap2 tap3 vdd vss sense_timing_step
xstep4 tap3 tap4 vdd vss sense_timing_step
xstep5 tap4 tap5 vdd vss sense_timing_step
xstep6 tap5 tap6 vdd vss sense_timing_step
xstep7 tap6 tap7 vdd vss sense_timing_step
xstep_end tap7 tap_end vdd vss sense_timing_starved

* decode the trim code
xtrim0_inv trim0 trim0_b vdd vss sense_timing_inv
xtrim1_inv trim1 trim1_b vdd vss sense_timing_inv
xtrim2_inv trim2 trim2_b vdd vss sense_timing_inv
xdec0 trim2 trim1 trim0 sel0 vdd vss sense_timing_nor3
xdec1 trim2 trim1 trim0_b sel1 vdd vss sense_timing_nor3
xdec2 trim2 trim1_b trim0 sel2 vdd vss sense_timing_nor3
xdec3 trim2 trim1_b trim0_b sel3 vdd vss sense_timing_nor3
xdec4 trim2_b trim1 trim0 sel4 vdd vss sense_timing_nor3
xdec5 trim2_b trim1 trim0_b sel5 vdd vss sense_timing_nor3
xdec6 trim2_b trim1_b trim0 sel6 vdd vss sense_timing_nor3
xdec7 trim2_b trim1_b trim0_b sel7 vdd vss sense_timing_nor3

* select the tap of the code on a precharged node
* A single dynamic stage from the tap to sae keeps the fixed part of the delay short,
* because it adds to the access time at every code. The node is precharged and its
* foot switched off whenever rwl_en is low.
xmpre_sel tap_sel rwl_en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ recharges the node within the clock's high phase
xmkeep tap_sel sae vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, a tenth of a branch
xmfoot foot rwl_en vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice a branch, so the foot adds little
xbranch0 tap_sel sel0 det foot vss sense_timing_branch
xbranch1 tap_sel sel1 tap1 foot vss sense_timing_branch
xbranch2 tap_sel sel2 tap2 foot vss sense_timing_branch
xbranch3 tap_sel sel3 tap3 foot vss sense_timing_branch
xbranch4 tap_sel sel4 tap4 foot vss sense_timing_branch
xbranch5 tap_sel sel5 tap5 foot vss sense_timing_branch
xbranch6 tap_sel sel6 tap6 foot vss sense_timing_branch
xbranch7 tap_sel sel7 tap7 foot vss sense_timing_branch

* drive sae
xmp_out sae tap_sel vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ the control's done gate, lat gate and 50 um of wire
xmn_out sae tap_sel vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
cw_sae sae vss 5f $ 50 um of wire to the control
.ends
