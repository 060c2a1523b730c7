* dual-threshold 7T SRAM cell

.subckt sram7t_cell bl blb wwl rwl vdd vss
* read stack
* M1 and M6 are wider than M2 so QB stays near 0.2 V while a 1 is read.
xm1 qb q vg vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xm6 vg rwl vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xm2 blb rwl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* write access
xm7 blb wwl qb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4 bl wwl q vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pull-ups
* Thick-oxide devices, because a stored 0 is held only by the off current of M4 (M7 for QB),
* which falls to under a femtoampere at -40 C, while pfet_01v8_hvt leaks 0.3 to 1.6 pA of
* gate-induced drain leakage at any temperature. W = 0.84 keeps a write of 1 within 1.5 ns at
* sf, 1.5 V and -40 C, and L = 0.8 keeps the fast-PMOS subthreshold leakage off Q at fs.
xm3 qb q vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm5 q qb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

.subckt sram7t_replica blb rwl vdd vss
* read stack with Q tied high
xm1 qb vdd vg vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xm6 vg rwl vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xm2 blb rwl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* write access held off
xm7 blb vss qb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* left pull-up
xm3 qb vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

.subckt sram7t_dummy wwl rwl vdd vss
* wordline devices with drain and source grounded
xm1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xm6 vss rwl vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xm2 vss rwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm7 vss wwl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4 vss wwl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pull-ups with every terminal at VDD
xm3 vdd vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm5 vdd vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
