* column read bench: BLB's capacitance and its fall from RWL of the farthest cell
* The cell of row 15 holds 1 and the 15 cells between it and the sense hold 0.
* A source raises BLB from 0 to VDD with the precharge and clamp off, and the charge
* it puts in over VDD is the charge a precharge puts into BLB. The precharge then holds
* BLB until 6 ns, and RWL15 rises in 0.3 ns. The trip is taken at 0.5 VDD, the low end
* of the sense inverter's range, so the time is the longest.
.param vdd=1.8
.include ../column/sram_column.sp

vsupply vdd 0 {vdd}
vground vss 0 0

xdut bl blb wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_b blb_clr lat wen wdata dout vdd vss sram_column

* idle wordlines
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

* charge BLB from a source, then precharge it and read row 15
* The source joins BLB through a gated conductance, so that it lets go of BLB once the
* precharge holds it.
vblb_clr blb_clr 0 pwl(0 {vdd} 0.4n {vdd} 0.5n 0)
vforce force 0 pwl(0 0 1n 0 2n {vdd})
vjoin join 0 pwl(0 1 3.5n 1 3.6n 0)
bforce 0 forced i=v(join)*(v(force)-v(forced))
vforced forced blb 0
vpre_b pre_b 0 pwl(0 {vdd} 3.4n {vdd} 3.5n 0 5.9n 0 6n {vdd})
vrwl15 rwl15 0 pwl(0 0 6n 0 6.3n {vdd})
vlat lat 0 0
vwen wen 0 0
vwdata wdata 0 0

* stored data
.ic v(xdut.xcell15.q)={vdd} v(xdut.xcell15.qb)=0
.ic v(xdut.xcell0.q)=0 v(xdut.xcell0.qb)={vdd} v(xdut.xcell1.q)=0 v(xdut.xcell1.qb)={vdd}
.ic v(xdut.xcell2.q)=0 v(xdut.xcell2.qb)={vdd} v(xdut.xcell3.q)=0 v(xdut.xcell3.qb)={vdd}
.ic v(xdut.xcell4.q)=0 v(xdut.xcell4.qb)={vdd} v(xdut.xcell5.q)=0 v(xdut.xcell5.qb)={vdd}
.ic v(xdut.xcell6.q)=0 v(xdut.xcell6.qb)={vdd} v(xdut.xcell7.q)=0 v(xdut.xcell7.qb)={vdd}
.ic v(xdut.xcell8.q)=0 v(xdut.xcell8.qb)={vdd} v(xdut.xcell9.q)=0 v(xdut.xcell9.qb)={vdd}
.ic v(xdut.xcell10.q)=0 v(xdut.xcell10.qb)={vdd} v(xdut.xcell11.q)=0 v(xdut.xcell11.qb)={vdd}
.ic v(xdut.xcell12.q)=0 v(xdut.xcell12.qb)={vdd} v(xdut.xcell13.q)=0 v(xdut.xcell13.qb)={vdd}
.ic v(xdut.xcell14.q)=0 v(xdut.xcell14.qb)={vdd}

.control
tran 2p 11n
let half = v(vdd)[0] / 2

* charge that the source puts into BLB
meas tran q_blb integ i(vforced) from=0.9n to=3.3n
meas tran blb_start find v(blb) at=0.9n
meas tran blb_end find v(blb) at=3.3n
let blb_cap_ff = q_blb / (blb_end - blb_start) * 1e15
print blb_cap_ff

* fall of BLB from the read of row 15
meas tran t_fall trig v(rwl15) val=$&half rise=1 targ v(blb) val=$&half fall=1
let blb_fall_ns = t_fall * 1e9
print blb_fall_ns
.endc
.end
