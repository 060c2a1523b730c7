* small control for the supply split

.subckt sram_control clk sae pre_b blb_clr lat
+ vdd vss
* clock and a detector on its own transistors
xclk_buf clk vss vss vdd vdd clk_i sky130_fd_sc_hd__clkbuf_4
xmp_det det clk_i vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_det det clk_i vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* drivers and their predrivers
xpre_nand det clk_i vss vss vdd vdd pre_raw sky130_fd_sc_hd__nand2b_1
xpre_buf pre_raw vss vss vdd vdd pre_b sky130_fd_sc_hd__buf_6
xclr_and det clk_i vss vss vdd vdd clr_raw sky130_fd_sc_hd__and2_1
xclr_buf clr_raw vss vss vdd vdd blb_clr sky130_fd_sc_hd__buf_6
xlat_inv det vss vss vdd vdd lat_open_b sky130_fd_sc_hd__inv_2
xlat_nor sae lat_open_b vss vss vdd vdd lat sky130_fd_sc_hd__nor2_8
.ends

.subckt sram16x16 clk a0 dout0 vdd vss
xctl clk sae pre_b blb_clr lat vdd vss sram_control
xdec a0 rwl_en rwl0 vdd vss row_decoder
xtim rwl_en sae vdd vss sense_timing
xcol0 rwl0 pre_b blb_clr lat dout0 vdd vss sram_column
.ends sram16x16
