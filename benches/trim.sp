* trim bench: sense-enable delay of every code
.param vdd=1.8
.include ../timing/sense_timing.sp
.include ../control/kit_cells.sp

vsupply vdd 0 {vdd}

* one sense_timing per code, all started by one rwl_en edge
* Each copy has its own kit driver, so every copy sees the same edge and load.
vrwl rwl_src 0 pulse(0 {vdd} 2n 100p 100p 20n 40n)
xdrv0 rwl_src 0 0 vdd vdd rwl_en0 bench_buf_2
xdrv1 rwl_src 0 0 vdd vdd rwl_en1 bench_buf_2
xdrv2 rwl_src 0 0 vdd vdd rwl_en2 bench_buf_2
xdrv3 rwl_src 0 0 vdd vdd rwl_en3 bench_buf_2
xdrv4 rwl_src 0 0 vdd vdd rwl_en4 bench_buf_2
xdrv5 rwl_src 0 0 vdd vdd rwl_en5 bench_buf_2
xdrv6 rwl_src 0 0 vdd vdd rwl_en6 bench_buf_2
xdrv7 rwl_src 0 0 vdd vdd rwl_en7 bench_buf_2

* codes on the trim pins, each from its own kit tie cell
xtie0 0 0 vdd vdd hi0 lo0 sky130_fd_sc_hd__conb_1
xt0 rwl_en0 lo0 lo0 lo0 sae0 vdd 0 sense_timing
xtie1 0 0 vdd vdd hi1 lo1 sky130_fd_sc_hd__conb_1
xt1 rwl_en1 hi1 lo1 lo1 sae1 vdd 0 sense_timing
xtie2 0 0 vdd vdd hi2 lo2 sky130_fd_sc_hd__conb_1
xt2 rwl_en2 lo2 hi2 lo2 sae2 vdd 0 sense_timing
xtie3 0 0 vdd vdd hi3 lo3 sky130_fd_sc_hd__conb_1
xt3 rwl_en3 hi3 hi3 lo3 sae3 vdd 0 sense_timing
xtie4 0 0 vdd vdd hi4 lo4 sky130_fd_sc_hd__conb_1
xt4 rwl_en4 lo4 lo4 hi4 sae4 vdd 0 sense_timing
xtie5 0 0 vdd vdd hi5 lo5 sky130_fd_sc_hd__conb_1
xt5 rwl_en5 hi5 lo5 hi5 sae5 vdd 0 sense_timing
xtie6 0 0 vdd vdd hi6 lo6 sky130_fd_sc_hd__conb_1
xt6 rwl_en6 lo6 hi6 hi6 sae6 vdd 0 sense_timing
xtie7 0 0 vdd vdd hi7 lo7 sky130_fd_sc_hd__conb_1
xt7 rwl_en7 hi7 hi7 hi7 sae7 vdd 0 sense_timing

* sae loads, the control's done gate and lat NOR (size 8, as in the control)
xdone0 sae0 0 0 0 0 vdd vdd done0 bench_o21a_1
xdone1 sae1 0 0 0 0 vdd vdd done1 bench_o21a_1
xdone2 sae2 0 0 0 0 vdd vdd done2 bench_o21a_1
xdone3 sae3 0 0 0 0 vdd vdd done3 bench_o21a_1
xdone4 sae4 0 0 0 0 vdd vdd done4 bench_o21a_1
xdone5 sae5 0 0 0 0 vdd vdd done5 bench_o21a_1
xdone6 sae6 0 0 0 0 vdd vdd done6 bench_o21a_1
xdone7 sae7 0 0 0 0 vdd vdd done7 bench_o21a_1
xlat0 sae0 0 0 0 vdd vdd lat0 bench_nor2_8
xlat1 sae1 0 0 0 vdd vdd lat1 bench_nor2_8
xlat2 sae2 0 0 0 vdd vdd lat2 bench_nor2_8
xlat3 sae3 0 0 0 vdd vdd lat3 bench_nor2_8
xlat4 sae4 0 0 0 vdd vdd lat4 bench_nor2_8
xlat5 sae5 0 0 0 vdd vdd lat5 bench_nor2_8
xlat6 sae6 0 0 0 vdd vdd lat6 bench_nor2_8
xlat7 sae7 0 0 0 vdd vdd lat7 bench_nor2_8

.save v(rwl_en0) v(sae0) v(sae1) v(sae2) v(sae3) v(sae4) v(sae5) v(sae6) v(sae7)
.tran 10p 30n

* delay of each code from rwl_en at 50%
.meas tran t_en when v(rwl_en0)='vdd/2' rise=1
.meas tran t0 when v(sae0)='vdd/2' rise=1
.meas tran t1 when v(sae1)='vdd/2' rise=1
.meas tran t2 when v(sae2)='vdd/2' rise=1
.meas tran t3 when v(sae3)='vdd/2' rise=1
.meas tran t4 when v(sae4)='vdd/2' rise=1
.meas tran t5 when v(sae5)='vdd/2' rise=1
.meas tran t6 when v(sae6)='vdd/2' rise=1
.meas tran t7 when v(sae7)='vdd/2' rise=1
.meas tran delay0_ns param='(t0 - t_en)*1e9'
.meas tran delay7_ns param='(t7 - t_en)*1e9'

* steps between neighbouring codes
.meas tran step1 param='(t1 - t0)*1e9'
.meas tran step2 param='(t2 - t1)*1e9'
.meas tran step3 param='(t3 - t2)*1e9'
.meas tran step4 param='(t4 - t3)*1e9'
.meas tran step5 param='(t5 - t4)*1e9'
.meas tran step6 param='(t6 - t5)*1e9'
.meas tran step7 param='(t7 - t6)*1e9'
.meas tran step_min_ns param='min(min(min(step1, step2), min(step3, step4)), min(min(step5, step6), step7))'
.meas tran step_max_ns param='max(max(max(step1, step2), max(step3, step4)), max(max(step5, step6), step7))'
.end
