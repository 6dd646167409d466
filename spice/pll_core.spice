* fabric clock generator, every block on transistors

.subckt pll_core vdd vss ref_in clk_out ref_out fb_out band3 band2 band1 band0 p4 p3 p2 p1 p0 preset pd bypass hold

xfront vdd vss ref_in fb p4 p3 p2 p1 p0 preset pd vctrl ring_supply vmid refq ref_out fb_out pll_front

* band and mode inputs through kit buffers
xbb3 band3 vss vss vdd vdd bb3 sky130_fd_sc_hd__buf_1
xbb2 band2 vss vss vdd vdd bb2 sky130_fd_sc_hd__buf_1
xbb1 band1 vss vss vdd vdd bb1 sky130_fd_sc_hd__buf_1
xbb0 band0 vss vss vdd vdd bb0 sky130_fd_sc_hd__buf_1
xbbyp bypass vss vss vdd vdd bypassq sky130_fd_sc_hd__buf_1
xbhold hold vss vss vdd vdd holdq sky130_fd_sc_hd__buf_1
xbp4 p4 vss vss vdd vdd pd4 sky130_fd_sc_hd__buf_1
xbp3 p3 vss vss vdd vdd pd3 sky130_fd_sc_hd__buf_1
xbp2 p2 vss vss vdd vdd pd2 sky130_fd_sc_hd__buf_1
xbp1 p1 vss vss vdd vdd pd1 sky130_fd_sc_hd__buf_1
xbp0 p0 vss vss vdd vdd pd0 sky130_fd_sc_hd__buf_1

xdecoder vdd vss bb3 bb2 bb1 bb0 row3 row2 row1 row0 col3 col2 col1 col0 band_decoder
xring vdd vss ring_supply vmid row3 row2 row1 row0 col3 col2 col1 col0 clk ring
xdivider vdd vss clk pd4 pd3 pd2 pd1 pd0 fb divider
xmux vdd vss clk refq bypassq holdq muxed clk_mux
xbuffer vdd vss muxed clk_out clk_buf

.ends pll_core
