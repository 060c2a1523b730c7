* small control whose clamp driver is missing

.subckt sram_control clk sae pre_b blb_clr lat vdd vss
xclk_buf clk vss vss vdd vdd clk_i sky130_fd_sc_hd__clkbuf_4
xpre_buf clk_i vss vss vdd vdd pre_b sky130_fd_sc_hd__buf_6
xlat_nor sae clk_i vss vss vdd vdd lat sky130_fd_sc_hd__nor2_8
.ends
