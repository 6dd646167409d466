* the ring on v2i's output at a fixed band, its clock loaded by the divider's first stage
vb3 b3src 0 {vdd*band3}
vb2 b2src 0 {vdd*band2}
vb1 b1src 0 {vdd*band1}
vb0 b0src 0 {vdd*band0}
xbb3 b3src 0 0 dvdd dvdd band3 sky130_fd_sc_hd__buf_1
xbb2 b2src 0 0 dvdd dvdd band2 sky130_fd_sc_hd__buf_1
xbb1 b1src 0 0 dvdd dvdd band1 sky130_fd_sc_hd__buf_1
xbb0 b0src 0 0 dvdd dvdd band0 sky130_fd_sc_hd__buf_1
xdecoder rvdd 0 band3 band2 band1 band0 row3 row2 row1 row0 col3 col2 col1 col0 band_decoder
xring rvdd 0 ring_supply vmid row3 row2 row1 row0 col3 col2 col1 col0 clk ring
xdiv2 rvdd 0 clk divq divqb div2_tspc
