* Row decoder with dummy row

.include ../cell/sram7t_cell.sp

* address inverter
.subckt row_decoder_inv in out vdd vss
xmp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* predecoder gate, one line of a 2:4
.subckt row_decoder_pre a b y vdd vss
xmpa yb a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpb yb b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmna yb a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpo y yb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmno y yb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* either enable
.subckt row_decoder_nor2 a b y vdd vss
xmpa mid a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb y b mid vdd sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmna y a vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends

* first stage of the write enable
.subckt row_decoder_buf_in in out vdd vss
xmp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* enable line driver
.subckt row_decoder_en_drv in out vdd vss
xmp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 17 NAND3 inputs and 80 um of wire
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
.ends

* wordline driver, NAND3 and inverter
.subckt row_decoder_wl_drv a b en wl vdd vss
xmpa wlb a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb wlb b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpe wlb en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmne wlb en n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ the enable arrives last, so it sits next to the output
xmnb n1 b n2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmna n2 a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmpo wl wlb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 16 cells and 80 um of wire, 10-90 rise under 0.3 ns at ss, 1.5 V, -40 C
xmno wl wlb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast fall, so the dummy row releases the bitlines early
.ends

.subckt row_decoder a0 a1 a2 a3 rwl_en wwl_en
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wl_far vdd vss

* invert the address
xinv0 a0 a0_b vdd vss row_decoder_inv
xinv1 a1 a1_b vdd vss row_decoder_inv
xinv2 a2 a2_b vdd vss row_decoder_inv
xinv3 a3 a3_b vdd vss row_decoder_inv

* predecode a1 a0
xprelow0 a0_b a1_b low0 vdd vss row_decoder_pre
xprelow1 a0 a1_b low1 vdd vss row_decoder_pre
xprelow2 a0_b a1 low2 vdd vss row_decoder_pre
xprelow3 a0 a1 low3 vdd vss row_decoder_pre

* predecode a3 a2
xprehigh0 a2_b a3_b high0 vdd vss row_decoder_pre
xprehigh1 a2 a3_b high1 vdd vss row_decoder_pre
xprehigh2 a2_b a3 high2 vdd vss row_decoder_pre
xprehigh3 a2 a3 high3 vdd vss row_decoder_pre

* buffer the enables
* Both paths have two stages, so a write raises its RWL and WWL together.
xnor_en rwl_en wwl_en any_b vdd vss row_decoder_nor2
xdrv_any any_b any_en vdd vss row_decoder_en_drv
xbuf_wr wwl_en wr_b vdd vss row_decoder_buf_in
xdrv_wr wr_b wr_en vdd vss row_decoder_en_drv

* read wordline drivers
xrwl0 low0 high0 any_en rwl0 vdd vss row_decoder_wl_drv
xrwl1 low1 high0 any_en rwl1 vdd vss row_decoder_wl_drv
xrwl2 low2 high0 any_en rwl2 vdd vss row_decoder_wl_drv
xrwl3 low3 high0 any_en rwl3 vdd vss row_decoder_wl_drv
xrwl4 low0 high1 any_en rwl4 vdd vss row_decoder_wl_drv
xrwl5 low1 high1 any_en rwl5 vdd vss row_decoder_wl_drv
xrwl6 low2 high1 any_en rwl6 vdd vss row_decoder_wl_drv
xrwl7 low3 high1 any_en rwl7 vdd vss row_decoder_wl_drv
xrwl8 low0 high2 any_en rwl8 vdd vss row_decoder_wl_drv
xrwl9 low1 high2 any_en rwl9 vdd vss row_decoder_wl_drv
xrwl10 low2 high2 any_en rwl10 vdd vss row_decoder_wl_drv
xrwl11 low3 high2 any_en rwl11 vdd vss row_decoder_wl_drv
xrwl12 low0 high3 any_en rwl12 vdd vss row_decoder_wl_drv
xrwl13 low1 high3 any_en rwl13 vdd vss row_decoder_wl_drv
xrwl14 low2 high3 any_en rwl14 vdd vss row_decoder_wl_drv
xrwl15 low3 high3 any_en rwl15 vdd vss row_decoder_wl_drv

* write wordline drivers
xwwl0 low0 high0 wr_en wwl0 vdd vss row_decoder_wl_drv
xwwl1 low1 high0 wr_en wwl1 vdd vss row_decoder_wl_drv
xwwl2 low2 high0 wr_en wwl2 vdd vss row_decoder_wl_drv
xwwl3 low3 high0 wr_en wwl3 vdd vss row_decoder_wl_drv
xwwl4 low0 high1 wr_en wwl4 vdd vss row_decoder_wl_drv
xwwl5 low1 high1 wr_en wwl5 vdd vss row_decoder_wl_drv
xwwl6 low2 high1 wr_en wwl6 vdd vss row_decoder_wl_drv
xwwl7 low3 high1 wr_en wwl7 vdd vss row_decoder_wl_drv
xwwl8 low0 high2 wr_en wwl8 vdd vss row_decoder_wl_drv
xwwl9 low1 high2 wr_en wwl9 vdd vss row_decoder_wl_drv
xwwl10 low2 high2 wr_en wwl10 vdd vss row_decoder_wl_drv
xwwl11 low3 high2 wr_en wwl11 vdd vss row_decoder_wl_drv
xwwl12 low0 high3 wr_en wwl12 vdd vss row_decoder_wl_drv
xwwl13 low1 high3 wr_en wwl13 vdd vss row_decoder_wl_drv
xwwl14 low2 high3 wr_en wwl14 vdd vss row_decoder_wl_drv
xwwl15 low3 high3 wr_en wwl15 vdd vss row_decoder_wl_drv

* dummy row, a read wordline that every access selects
xdummy_drv vdd vdd any_en wl_far vdd vss row_decoder_wl_drv
xdummy0 vss wl_far vdd vss sram7t_dummy
xdummy1 vss wl_far vdd vss sram7t_dummy
xdummy2 vss wl_far vdd vss sram7t_dummy
xdummy3 vss wl_far vdd vss sram7t_dummy
xdummy4 vss wl_far vdd vss sram7t_dummy
xdummy5 vss wl_far vdd vss sram7t_dummy
xdummy6 vss wl_far vdd vss sram7t_dummy
xdummy7 vss wl_far vdd vss sram7t_dummy
xdummy8 vss wl_far vdd vss sram7t_dummy
xdummy9 vss wl_far vdd vss sram7t_dummy
xdummy10 vss wl_far vdd vss sram7t_dummy
xdummy11 vss wl_far vdd vss sram7t_dummy
xdummy12 vss wl_far vdd vss sram7t_dummy
xdummy13 vss wl_far vdd vss sram7t_dummy
xdummy14 vss wl_far vdd vss sram7t_dummy
xdummy15 vss wl_far vdd vss sram7t_dummy

* dummy wordline wire, one 5.0 um piece per column
cw_far0 wl_far vss 0.5f
cw_far1 wl_far vss 0.5f
cw_far2 wl_far vss 0.5f
cw_far3 wl_far vss 0.5f
cw_far4 wl_far vss 0.5f
cw_far5 wl_far vss 0.5f
cw_far6 wl_far vss 0.5f
cw_far7 wl_far vss 0.5f
cw_far8 wl_far vss 0.5f
cw_far9 wl_far vss 0.5f
cw_far10 wl_far vss 0.5f
cw_far11 wl_far vss 0.5f
cw_far12 wl_far vss 0.5f
cw_far13 wl_far vss 0.5f
cw_far14 wl_far vss 0.5f
cw_far15 wl_far vss 0.5f

* enable and predecode wire along 16 rows of 3.0 um
cw_any any_en vss 4.8f
cw_wr wr_en vss 4.8f
cw_low0 low0 vss 4.8f
cw_low1 low1 vss 4.8f
cw_low2 low2 vss 4.8f
cw_low3 low3 vss 4.8f
cw_high0 high0 vss 4.8f
cw_high1 high1 vss 4.8f
cw_high2 high2 vss 4.8f
cw_high3 high3 vss 4.8f
.ends
