* SRAM control and input registers

.include kit_cells.sp

.subckt sram_control clk cs we a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ sae wl_far a_q0 a_q1 a_q2 a_q3
+ wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7
+ wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15
+ rwl_en wwl_en pre_b blb_clr lat wen vdd vss

* buffer the clock
xclk_buf clk vss vss vdd vdd clk_i sky130_fd_sc_hd__clkbuf_4
xclk_inv clk_i vss vss vdd vdd clk_b sky130_fd_sc_hd__clkinv_2

* decode the access type
xcs_inv cs vss vss vdd vdd cs_b sky130_fd_sc_hd__inv_1
xrd_d cs_b we vss vss vdd vdd rd_d sky130_fd_sc_hd__nor2_1
xwr_d cs we vss vss vdd vdd wr_d sky130_fd_sc_hd__and2_1

* capture access type and address
xff_rd clk_i rd_d vss vss vdd vdd rd_q sky130_fd_sc_hd__dfxtp_1
xff_wr clk_i wr_d vss vss vdd vdd wr_q sky130_fd_sc_hd__dfxtp_1
xff_a0 clk_i a0 vss vss vdd vdd a_q0 sky130_fd_sc_hd__dfxtp_1
xff_a1 clk_i a1 vss vss vdd vdd a_q1 sky130_fd_sc_hd__dfxtp_1
xff_a2 clk_i a2 vss vss vdd vdd a_q2 sky130_fd_sc_hd__dfxtp_1
xff_a3 clk_i a3 vss vss vdd vdd a_q3 sky130_fd_sc_hd__dfxtp_1

* gate the data clock with cs and we
xdin_gate clk_i wr_d vss vss vdd vdd din_clk sky130_fd_sc_hd__dlclkp_2

* capture write data
xff_d0 din_clk din0 vss vss vdd vdd din_q0 sky130_fd_sc_hd__dfxtp_1
xff_d1 din_clk din1 vss vss vdd vdd din_q1 sky130_fd_sc_hd__dfxtp_1
xff_d2 din_clk din2 vss vss vdd vdd din_q2 sky130_fd_sc_hd__dfxtp_1
xff_d3 din_clk din3 vss vss vdd vdd din_q3 sky130_fd_sc_hd__dfxtp_1
xff_d4 din_clk din4 vss vss vdd vdd din_q4 sky130_fd_sc_hd__dfxtp_1
xff_d5 din_clk din5 vss vss vdd vdd din_q5 sky130_fd_sc_hd__dfxtp_1
xff_d6 din_clk din6 vss vss vdd vdd din_q6 sky130_fd_sc_hd__dfxtp_1
xff_d7 din_clk din7 vss vss vdd vdd din_q7 sky130_fd_sc_hd__dfxtp_1
xff_d8 din_clk din8 vss vss vdd vdd din_q8 sky130_fd_sc_hd__dfxtp_1
xff_d9 din_clk din9 vss vss vdd vdd din_q9 sky130_fd_sc_hd__dfxtp_1
xff_d10 din_clk din10 vss vss vdd vdd din_q10 sky130_fd_sc_hd__dfxtp_1
xff_d11 din_clk din11 vss vss vdd vdd din_q11 sky130_fd_sc_hd__dfxtp_1
xff_d12 din_clk din12 vss vss vdd vdd din_q12 sky130_fd_sc_hd__dfxtp_1
xff_d13 din_clk din13 vss vss vdd vdd din_q13 sky130_fd_sc_hd__dfxtp_1
xff_d14 din_clk din14 vss vss vdd vdd din_q14 sky130_fd_sc_hd__dfxtp_1
xff_d15 din_clk din15 vss vss vdd vdd din_q15 sky130_fd_sc_hd__dfxtp_1

* hold write data while wen is high
* The latches stay closed until wen falls, which waits for the dummy wordline,
* so a new din_q never reaches the drivers under an open wordline.
xlat_d0 din_q0 wen_gate vss vss vdd vdd wdata0 sky130_fd_sc_hd__dlxtn_1
xlat_d1 din_q1 wen_gate vss vss vdd vdd wdata1 sky130_fd_sc_hd__dlxtn_1
xlat_d2 din_q2 wen_gate vss vss vdd vdd wdata2 sky130_fd_sc_hd__dlxtn_1
xlat_d3 din_q3 wen_gate vss vss vdd vdd wdata3 sky130_fd_sc_hd__dlxtn_1
xlat_d4 din_q4 wen_gate vss vss vdd vdd wdata4 sky130_fd_sc_hd__dlxtn_1
xlat_d5 din_q5 wen_gate vss vss vdd vdd wdata5 sky130_fd_sc_hd__dlxtn_1
xlat_d6 din_q6 wen_gate vss vss vdd vdd wdata6 sky130_fd_sc_hd__dlxtn_1
xlat_d7 din_q7 wen_gate vss vss vdd vdd wdata7 sky130_fd_sc_hd__dlxtn_1
xlat_d8 din_q8 wen_gate vss vss vdd vdd wdata8 sky130_fd_sc_hd__dlxtn_1
xlat_d9 din_q9 wen_gate vss vss vdd vdd wdata9 sky130_fd_sc_hd__dlxtn_1
xlat_d10 din_q10 wen_gate vss vss vdd vdd wdata10 sky130_fd_sc_hd__dlxtn_1
xlat_d11 din_q11 wen_gate vss vss vdd vdd wdata11 sky130_fd_sc_hd__dlxtn_1
xlat_d12 din_q12 wen_gate vss vss vdd vdd wdata12 sky130_fd_sc_hd__dlxtn_1
xlat_d13 din_q13 wen_gate vss vss vdd vdd wdata13 sky130_fd_sc_hd__dlxtn_1
xlat_d14 din_q14 wen_gate vss vss vdd vdd wdata14 sky130_fd_sc_hd__dlxtn_1
xlat_d15 din_q15 wen_gate vss vss vdd vdd wdata15 sky130_fd_sc_hd__dlxtn_1

* sense the dummy wordline
* The NMOS is three times the PMOS width, so the detector trips near 0.3 VDD and the
* bitlines are released only once the wordlines are below the access threshold.
xmp_far far_lo wl_far vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_far far_lo wl_far vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xfar_hi far_lo vss vss vdd vdd far_hi sky130_fd_sc_hd__inv_1

* precharge while clk is high in a read
* The clock gate holds the new rd_d through the high phase, so the old cycle
* never shows through while rd_q settles after the edge.
xrd_pre clk_i rd_d vss vss vdd vdd rd_pre sky130_fd_sc_hd__dlclkp_1
* Sensing blb_clr on its own net keeps the clamp and the precharge from
* overlapping.
xpre_nand blb_clr rd_pre vss vss vdd vdd pre_b_raw sky130_fd_sc_hd__nand2b_1
* pre_b runs straight across the columns at about 3 fF each, gate and wire, so size 1 drives it.
xpre_buf pre_b_raw vss vss vdd vdd pre_b sky130_fd_sc_hd__buf_1

* hold the done state from sae until clk rises
* Clock high wins over sae, so a state that powers up wrong is cleared by the
* first clock pulse.
xdone sae done clk_b vss vss vdd vdd done sky130_fd_sc_hd__o21a_1
xdone_inv done vss vss vdd vdd done_b sky130_fd_sc_hd__inv_1

* evaluate once the precharge is off
xrd_busy rd_q clk_b done_b vss vss vdd vdd rd_busy sky130_fd_sc_hd__and3_1
xrd_go rd_q clk_b done_b pre_b vss vss vdd vdd rd_go sky130_fd_sc_hd__and4_1
xrwl_buf rd_go vss vss vdd vdd rwl_en sky130_fd_sc_hd__buf_2

* capture the word at sae
* lat is a pulse that opens the columns' capture latches at sae. Its end is timed from lat
* itself and held until the clock rises, so the pulse stays wide however slowly lat rises
* over the 16 columns. A pulse ended by the done state was 0.1 ns wide at tt and never
* reached VDD on the extracted columns. The clamp, which also waits for done, reaches BLB
* about 1.4 ns after sae at tt, long after the latches have shut. Size 4 for the latches'
* gates over the 16 columns.
xlat_and sae lat_end_b vss vss vdd vdd lat sky130_fd_sc_hd__and2_4
xlat_late lat vss vss vdd vdd lat_late sky130_fd_sc_hd__buf_1
xlat_ended lat_late lat_ended clk_b vss vss vdd vdd lat_ended sky130_fd_sc_hd__o21a_1
xlat_end lat_ended vss vss vdd vdd lat_end_b sky130_fd_sc_hd__inv_1

* open the write window when clk falls
xws wr_q clk_b vss vss vdd vdd ws sky130_fd_sc_hd__and2_1
xfired chain_out fired ws vss vss vdd vdd fired sky130_fd_sc_hd__o21a_1
xwin fired wr_q clk_b vss vss vdd vdd win sky130_fd_sc_hd__and3b_1

* drive the write data until the dummy wordline is low
xwen_hold wen_int far_hi win vss vss vdd vdd wen_int sky130_fd_sc_hd__a21o_1
xwen_and blb_clr wen_int vss vss vdd vdd wen_raw sky130_fd_sc_hd__nor2b_1
xwen_buf wen_raw vss vss vdd vdd wen sky130_fd_sc_hd__buf_6
xwen_gate wen_raw vss vss vdd vdd wen_gate sky130_fd_sc_hd__buf_2

* raise the write wordline after the drivers
xwen_dly wen vss vss vdd vdd wen_dly sky130_fd_sc_hd__dlygate4sd1_1
xwwl_go win wen_dly vss vss vdd vdd wwl_go sky130_fd_sc_hd__and2_1
xwwl_buf wwl_go vss vss vdd vdd wwl_en sky130_fd_sc_hd__buf_2

* time the write wordline
* Every stage is gated by wwl_go, so the chain clears within one stage when the
* window closes and is ready for the next cycle.
xch_d1 wwl_go vss vss vdd vdd ch_d1 sky130_fd_sc_hd__dlygate4sd1_1
xch_s1 ch_d1 wwl_go vss vss vdd vdd ch_s1 sky130_fd_sc_hd__and2_1
xch_d2 ch_s1 vss vss vdd vdd ch_d2 sky130_fd_sc_hd__dlygate4sd1_1
xch_s2 ch_d2 wwl_go vss vss vdd vdd ch_s2 sky130_fd_sc_hd__and2_1
xch_d3 ch_s2 vss vss vdd vdd ch_d3 sky130_fd_sc_hd__dlygate4sd1_1
xch_s3 ch_d3 wwl_go vss vss vdd vdd ch_s3 sky130_fd_sc_hd__and2_1
xch_d4 ch_s3 vss vss vdd vdd ch_d4 sky130_fd_sc_hd__dlygate4sd1_1
xch_s4 ch_d4 wwl_go vss vss vdd vdd ch_s4 sky130_fd_sc_hd__and2_1
xch_d5 ch_s4 vss vss vdd vdd ch_d5 sky130_fd_sc_hd__dlygate4sd1_1
xch_s5 ch_d5 wwl_go vss vss vdd vdd ch_s5 sky130_fd_sc_hd__and2_1
xch_d6 ch_s5 vss vss vdd vdd ch_d6 sky130_fd_sc_hd__dlygate4sd1_1
xch_s6 ch_d6 wwl_go vss vss vdd vdd ch_s6 sky130_fd_sc_hd__and2_1
xch_d7 ch_s6 vss vss vdd vdd ch_d7 sky130_fd_sc_hd__dlygate4sd1_1
xch_s7 ch_d7 wwl_go vss vss vdd vdd ch_s7 sky130_fd_sc_hd__and2_1
xch_d8 ch_s7 vss vss vdd vdd ch_d8 sky130_fd_sc_hd__dlygate4sd1_1
xch_s8 ch_d8 wwl_go vss vss vdd vdd chain_out sky130_fd_sc_hd__and2_1

* clamp the bitlines outside an access
* blb_clr falls for a precharge, an evaluation or a write, and rises only when
* pre_b and wen are back and the dummy wordline is low.
xclr_a rd_pre rd_busy win vss vss vdd vdd clr_a sky130_fd_sc_hd__nor3_1
xclr_b wen far_lo pre_b vss vss vdd vdd clr_b sky130_fd_sc_hd__and3b_1
xclr_and clr_a clr_b vss vss vdd vdd blb_clr_raw sky130_fd_sc_hd__and2_1
* blb_clr carries about 2.4 fF a column, gate and wire.
xclr_buf blb_clr_raw vss vss vdd vdd blb_clr sky130_fd_sc_hd__buf_1
.ends
