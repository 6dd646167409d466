* four-stage pseudo-differential ring with band banks and clock converter

.subckt ring vdd vss ring_supply vmid row3 row2 row1 row0 col3 col2 col1 col0 clk

* the crossing into the first stage gives the odd inversion
xstage1 vdd vss ring_supply vmid n4 p4 p1 n1 row3 row2 row1 row0 col3 col2 col1 col0 ring_stage
xstage2 vdd vss ring_supply vmid p1 n1 p2 n2 row3 row2 row1 row0 col3 col2 col1 col0 ring_stage
xstage3 vdd vss ring_supply vmid p2 n2 p3 n3 row3 row2 row1 row0 col3 col2 col1 col0 ring_stage
xstage4 vdd vss ring_supply vmid p3 n3 p4 n4 row3 row2 row1 row0 col3 col2 col1 col0 ring_stage

xbuffer vdd vss p4 n4 clk ring_buffer

.ends ring
