* hold bench: cells on idle rows of the row decoder
.param vdd=1.8
.include ../decoder/row_decoder.sp
.include bench_cells.sp

vsupply vdd 0 {vdd}
vground vss 0 0

* hold the address and enables low through kit inverters
xdrv_a0 vdd vss vss vdd vdd a0 bench_inv_2
xdrv_a1 vdd vss vss vdd vdd a1 bench_inv_2
xdrv_a2 vdd vss vss vdd vdd a2 bench_inv_2
xdrv_a3 vdd vss vss vdd vdd a3 bench_inv_2
xdrv_rwl_en vdd vss vss vdd vdd rwl_en bench_inv_2
xdrv_wwl_en vdd vss vss vdd vdd wwl_en bench_inv_2

xdecoder a0 a1 a2 a3 rwl_en wwl_en
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wl_far vdd vss row_decoder

* hold the bitlines low through kit inverters
xlow_bl0 vdd vss vss vdd vdd bl0 bench_inv_1
xlow_blb0 vdd vss vss vdd vdd blb0 bench_inv_1
xlow_bl1 vdd vss vss vdd vdd bl1 bench_inv_1
xlow_blb1 vdd vss vss vdd vdd blb1 bench_inv_1
xlow_bl2 vdd vss vss vdd vdd bl2 bench_inv_1
xlow_blb2 vdd vss vss vdd vdd blb2 bench_inv_1
xlow_bl3 vdd vss vss vdd vdd bl3 bench_inv_1
xlow_blb3 vdd vss vss vdd vdd blb3 bench_inv_1

* checkerboard on four rows
xrow0_col0 bl0 blb0 wwl0 rwl0 vdd vss sram7t_cell
xrow0_col1 bl1 blb1 wwl0 rwl0 vdd vss sram7t_cell
xrow0_col2 bl2 blb2 wwl0 rwl0 vdd vss sram7t_cell
xrow0_col3 bl3 blb3 wwl0 rwl0 vdd vss sram7t_cell
xrow5_col0 bl0 blb0 wwl5 rwl5 vdd vss sram7t_cell
xrow5_col1 bl1 blb1 wwl5 rwl5 vdd vss sram7t_cell
xrow5_col2 bl2 blb2 wwl5 rwl5 vdd vss sram7t_cell
xrow5_col3 bl3 blb3 wwl5 rwl5 vdd vss sram7t_cell
xrow10_col0 bl0 blb0 wwl10 rwl10 vdd vss sram7t_cell
xrow10_col1 bl1 blb1 wwl10 rwl10 vdd vss sram7t_cell
xrow10_col2 bl2 blb2 wwl10 rwl10 vdd vss sram7t_cell
xrow10_col3 bl3 blb3 wwl10 rwl10 vdd vss sram7t_cell
xrow15_col0 bl0 blb0 wwl15 rwl15 vdd vss sram7t_cell
xrow15_col1 bl1 blb1 wwl15 rwl15 vdd vss sram7t_cell
xrow15_col2 bl2 blb2 wwl15 rwl15 vdd vss sram7t_cell
xrow15_col3 bl3 blb3 wwl15 rwl15 vdd vss sram7t_cell

* A plain operating point with .nodeset is not usable here at gmin 1e-18. The NAND3 stacks
* of idle rows and the read stacks of cells storing 0 float between off devices, the matrix
* goes singular, and the fallback steps lose the stored states. Every such node and every
* stored state is therefore held by .ic through the initial operating point, and a long Gear
* transient from there lets the cells settle. A cell node at -40 C settles within tens of
* seconds, far inside the 1000 s run.

* hold each cell on its stored state
.ic v(xrow0_col0.q)=0 v(xrow0_col0.qb)={vdd} v(xrow0_col2.q)=0 v(xrow0_col2.qb)={vdd}
+ v(xrow5_col1.q)=0 v(xrow5_col1.qb)={vdd} v(xrow5_col3.q)=0 v(xrow5_col3.qb)={vdd}
+ v(xrow10_col0.q)=0 v(xrow10_col0.qb)={vdd} v(xrow10_col2.q)=0 v(xrow10_col2.qb)={vdd}
+ v(xrow15_col1.q)=0 v(xrow15_col1.qb)={vdd} v(xrow15_col3.q)=0 v(xrow15_col3.qb)={vdd}
+ v(xrow0_col1.q)={vdd} v(xrow0_col1.qb)=0 v(xrow0_col3.q)={vdd} v(xrow0_col3.qb)=0
+ v(xrow5_col0.q)={vdd} v(xrow5_col0.qb)=0 v(xrow5_col2.q)={vdd} v(xrow5_col2.qb)=0
+ v(xrow10_col1.q)={vdd} v(xrow10_col1.qb)=0 v(xrow10_col3.q)={vdd} v(xrow10_col3.qb)=0
+ v(xrow15_col0.q)={vdd} v(xrow15_col0.qb)=0 v(xrow15_col2.q)={vdd} v(xrow15_col2.qb)=0
+ v(xrow0_col0.vg)=0 v(xrow0_col1.vg)=0 v(xrow0_col2.vg)=0 v(xrow0_col3.vg)=0
+ v(xrow5_col0.vg)=0 v(xrow5_col1.vg)=0 v(xrow5_col2.vg)=0 v(xrow5_col3.vg)=0
+ v(xrow10_col0.vg)=0 v(xrow10_col1.vg)=0 v(xrow10_col2.vg)=0 v(xrow10_col3.vg)=0
+ v(xrow15_col0.vg)=0 v(xrow15_col1.vg)=0 v(xrow15_col2.vg)=0 v(xrow15_col3.vg)=0

* hold the floating decoder stacks
.ic v(xdecoder.xrwl0.n1)=0 v(xdecoder.xrwl0.n2)=0 v(xdecoder.xrwl1.n1)=0 v(xdecoder.xrwl1.n2)=0
+ v(xdecoder.xrwl2.n1)=0 v(xdecoder.xrwl2.n2)=0 v(xdecoder.xrwl3.n1)=0 v(xdecoder.xrwl3.n2)=0
+ v(xdecoder.xrwl4.n1)=0 v(xdecoder.xrwl4.n2)=0 v(xdecoder.xrwl5.n1)=0 v(xdecoder.xrwl5.n2)=0
+ v(xdecoder.xrwl6.n1)=0 v(xdecoder.xrwl6.n2)=0 v(xdecoder.xrwl7.n1)=0 v(xdecoder.xrwl7.n2)=0
+ v(xdecoder.xrwl8.n1)=0 v(xdecoder.xrwl8.n2)=0 v(xdecoder.xrwl9.n1)=0 v(xdecoder.xrwl9.n2)=0
+ v(xdecoder.xrwl10.n1)=0 v(xdecoder.xrwl10.n2)=0 v(xdecoder.xrwl11.n1)=0 v(xdecoder.xrwl11.n2)=0
+ v(xdecoder.xrwl12.n1)=0 v(xdecoder.xrwl12.n2)=0 v(xdecoder.xrwl13.n1)=0 v(xdecoder.xrwl13.n2)=0
+ v(xdecoder.xrwl14.n1)=0 v(xdecoder.xrwl14.n2)=0 v(xdecoder.xrwl15.n1)=0 v(xdecoder.xrwl15.n2)=0
+ v(xdecoder.xwwl0.n1)=0 v(xdecoder.xwwl0.n2)=0 v(xdecoder.xwwl1.n1)=0 v(xdecoder.xwwl1.n2)=0
+ v(xdecoder.xwwl2.n1)=0 v(xdecoder.xwwl2.n2)=0 v(xdecoder.xwwl3.n1)=0 v(xdecoder.xwwl3.n2)=0
+ v(xdecoder.xwwl4.n1)=0 v(xdecoder.xwwl4.n2)=0 v(xdecoder.xwwl5.n1)=0 v(xdecoder.xwwl5.n2)=0
+ v(xdecoder.xwwl6.n1)=0 v(xdecoder.xwwl6.n2)=0 v(xdecoder.xwwl7.n1)=0 v(xdecoder.xwwl7.n2)=0
+ v(xdecoder.xwwl8.n1)=0 v(xdecoder.xwwl8.n2)=0 v(xdecoder.xwwl9.n1)=0 v(xdecoder.xwwl9.n2)=0
+ v(xdecoder.xwwl10.n1)=0 v(xdecoder.xwwl10.n2)=0 v(xdecoder.xwwl11.n1)=0 v(xdecoder.xwwl11.n2)=0
+ v(xdecoder.xwwl12.n1)=0 v(xdecoder.xwwl12.n2)=0 v(xdecoder.xwwl13.n1)=0 v(xdecoder.xwwl13.n2)=0
+ v(xdecoder.xwwl14.n1)=0 v(xdecoder.xwwl14.n2)=0 v(xdecoder.xwwl15.n1)=0 v(xdecoder.xwwl15.n2)=0
+ v(xdecoder.xdummy_drv.n1)=0 v(xdecoder.xdummy_drv.n2)=0 v(xdecoder.xprelow0.mid)=0 v(xdecoder.xprelow1.mid)=0
+ v(xdecoder.xprelow2.mid)=0 v(xdecoder.xprelow3.mid)=0 v(xdecoder.xprehigh0.mid)=0 v(xdecoder.xprehigh1.mid)=0
+ v(xdecoder.xprehigh2.mid)=0 v(xdecoder.xprehigh3.mid)=0

* settle the hold
* The step is capped at 1 s because ngspice sets its smallest step from the cap, and with
* a 10 s cap the first nanoseconds of the decoder at ff, 1.95 V and -40 C stopped the run.
.option gmin=1e-18 method=gear
.save v(xrow0_col0.q) v(xrow0_col2.q) v(xrow5_col1.q) v(xrow5_col3.q) v(xrow10_col0.q) v(xrow10_col2.q) v(xrow15_col1.q) v(xrow15_col3.q) v(xrow0_col1.qb) v(xrow0_col3.qb) v(xrow5_col0.qb) v(xrow5_col2.qb) v(xrow10_col1.qb) v(xrow10_col3.qb) v(xrow15_col0.qb) v(xrow15_col2.qb)
.tran 1u 1000 0 1

* take the worst cell of each state
.meas tran q0_row0_col0 find v(xrow0_col0.q) at=1000
.meas tran q0_row0_col2 find v(xrow0_col2.q) at=1000
.meas tran q0_row5_col1 find v(xrow5_col1.q) at=1000
.meas tran q0_row5_col3 find v(xrow5_col3.q) at=1000
.meas tran q0_row10_col0 find v(xrow10_col0.q) at=1000
.meas tran q0_row10_col2 find v(xrow10_col2.q) at=1000
.meas tran q0_row15_col1 find v(xrow15_col1.q) at=1000
.meas tran q0_row15_col3 find v(xrow15_col3.q) at=1000
.meas tran qb1_row0_col1 find v(xrow0_col1.qb) at=1000
.meas tran qb1_row0_col3 find v(xrow0_col3.qb) at=1000
.meas tran qb1_row5_col0 find v(xrow5_col0.qb) at=1000
.meas tran qb1_row5_col2 find v(xrow5_col2.qb) at=1000
.meas tran qb1_row10_col1 find v(xrow10_col1.qb) at=1000
.meas tran qb1_row10_col3 find v(xrow10_col3.qb) at=1000
.meas tran qb1_row15_col0 find v(xrow15_col0.qb) at=1000
.meas tran qb1_row15_col2 find v(xrow15_col2.qb) at=1000
.meas tran q0_mv param='1000 * max(max(max(max(max(max(max(q0_row0_col0, q0_row0_col2), q0_row5_col1), q0_row5_col3), q0_row10_col0), q0_row10_col2), q0_row15_col1), q0_row15_col3)'
.meas tran qb1_mv param='1000 * max(max(max(max(max(max(max(qb1_row0_col1, qb1_row0_col3), qb1_row5_col0), qb1_row5_col2), qb1_row10_col1), qb1_row10_col3), qb1_row15_col0), qb1_row15_col2)'
.end
