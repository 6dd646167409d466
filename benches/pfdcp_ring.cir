* the ring on v2i's output at a fixed band, its clock loaded by the divider's first stage
xdecoder rvdd 0 band3 band2 band1 band0 row3 row2 row1 row0 col3 col2 col1 col0 band_decoder
xring rvdd 0 ring_supply vmid row3 row2 row1 row0 col3 col2 col1 col0 clk ring
xdiv2 rvdd 0 clk divq divqb div2_tspc
