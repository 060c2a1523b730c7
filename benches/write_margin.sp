* write margin of the 7T cell
.param vdd=1.8
.include ../cell/sram7t_cell.sp
.include bench_cells.sp

vsupply vdd 0 {vdd}
vground vss 0 0

* ramp the joint wordlines through kit inverter pairs
* The ramp feeds the supply pins of two kit inverters, one passing it through its NMOS and
* one through its PMOS, so each wordline has a real driver's impedance over the whole range.
vramp ramp 0 pwl(0 0 20n 0 1020n {vdd})
xpassn0 vdd ramp vss vdd vdd wl0 bench_inv_1
xpassp0 vss vss vss vdd ramp wl0 bench_inv_1
xpassn1 vdd ramp vss vdd vdd wl1 bench_inv_1
xpassp1 vss vss vss vdd ramp wl1 bench_inv_1

* set the bitlines to the write levels
xhigh0 vss vss vss vdd vdd blb0 bench_inv_1
xlow0 vdd vss vss vdd vdd bl0 bench_inv_1
xhigh1 vss vss vss vdd vdd bl1 bench_inv_1
xlow1 vdd vss vss vdd vdd blb1 bench_inv_1

* write 0 over a stored 1, and 1 over a stored 0
xwrite0 bl0 blb0 wl0 wl0 vdd vss sram7t_cell
xwrite1 bl1 blb1 wl1 wl1 vdd vss sram7t_cell
.ic v(xwrite0.q)={vdd} v(xwrite0.qb)=0 v(xwrite1.q)=0 v(xwrite1.qb)={vdd}

.control
set num_threads=1
save wl0 wl1 vdd xwrite0.q xwrite1.q
tran 0.5n 1040n

* find the wordline level at each flip
* Q crosses once on a slow ramp, so the count of points before the crossing indexes it.
* A cell that never flips, or one that starts on the wrong side, keeps its level at VDD
* and sets the margin to zero.
let supply = v(vdd)[0]
let half = supply / 2
let last = length(time) - 1
let count0 = length(time) * mean(v(xwrite0.q) gt half)
let count1 = length(time) * mean(v(xwrite1.q) lt half)
let level0 = supply
let level1 = supply
if count0 < last
  if time[count0] > 20n
    let level0 = v(wl0)[count0]
  end
end
if count1 < last
  if time[count1] > 20n
    let level1 = v(wl1)[count1]
  end
end

* take the worse of the two writes
let worst = level0
if level1 > level0
  let worst = level1
end
let margin_mv = 1000 * (supply - worst)
echo margin_mv = $&margin_mv
.endc
.end
