* BLB precharge, sense and output capture

.subckt sense_inv in out vdd vss
* The low-threshold PMOS lifts the trip toward 0.55 VDD at 1.5 V and -40 C, where a
* standard PMOS leaves it under 0.47 VDD. The long NMOS trims the trip and keeps its corner
* shift small. Both are at the minimum width: the inverter drives only the two data gates of
* the capture, and every square micrometre of its gates sits on BLB.
xm_p out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_n out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt blb_sense blb pre_b blb_clr lat dout vdd vss
* precharge and clamp
xm_pre blb pre_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_clr blb blb_clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sense
xsense blb sense_out vdd vss sense_inv

* capture clock
* lat is a short pulse from sae; its one local inverter makes lat_b, which drives two
* gates only. Both devices are at the minimum: lat_b's rise only shuts the latch after lat
* has already cut the forward NMOS, so its slower PMOS costs no time.
xm_latb_n lat_b lat vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_latb_p lat_b lat vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* capture latch, open while lat is high
* A clocked inverter passes the sense output to the storage node x while lat is high, and a
* clocked inverter from dout holds x while lat is low. A bit that reads the value it already
* holds leaves x and dout where they are. The clock devices sit next to x, so a data input
* that moves while the latch is shut moves only the inner stack nodes.
xm_fwd_pd fwd_p sense_out vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_fwd_pc x lat_b fwd_p vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_fwd_nc x lat fwd_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_fwd_nd fwd_n sense_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the keeper is shut while the latch is open and only holds x against leakage, so it is at
* the minimum
xm_keep_pd keep_p dout vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_keep_pc x lat keep_p vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_keep_nc x lat_b keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_keep_nd keep_n dout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffer
* dout leaves the macro, so it keeps the drive of the earlier output stage.
xm_out_n dout x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_out_p dout x vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends
