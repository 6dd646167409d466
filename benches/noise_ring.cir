* v2i, ring and band decoder with their drivers and loads, the plates held by bias_beta's vmid

vdd vdd 0 {vdd}
vss vss 0 0
vctrl vctrl 0 dc 0.85


* logic levels reach the core through kit buffers
vpd pd_logic 0 dc 0
vband3 band3_logic 0 dc 0
vband2 band2_logic 0 dc 0
vband1 band1_logic 0 dc 0
vband0 band0_logic 0 dc 0
xpd pd_logic vss vss vdd vdd pd sky130_fd_sc_hd__buf_1
xbias vdd vss pd nbias pbias ifloor vmid bias_beta
xband3 band3_logic vss vss vdd vdd band3 sky130_fd_sc_hd__buf_1
xband2 band2_logic vss vss vdd vdd band2 sky130_fd_sc_hd__buf_1
xband1 band1_logic vss vss vdd vdd band1 sky130_fd_sc_hd__buf_1
xband0 band0_logic vss vss vdd vdd band0 sky130_fd_sc_hd__buf_1
xdecoder vdd vss band3 band2 band1 band0 row3 row2 row1 row0 col3 col2 col1 col0 band_decoder

xv2i vdd vss vctrl pd supply unit v2i
vsense supply ring_supply 0
xring vdd vss ring_supply vmid row3 row2 row1 row0 col3 col2 col1 col0 clk ring

* pump unit input stand-in
vunit unit unit_diode 0
xunit unit_diode unit_diode vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* divider input and clock multiplexer input
cnext clk vss 10f
xnext clk vss vss vdd vdd next sky130_fd_sc_hd__inv_2
cnext_out next vss 5f

* the op point of the symmetric ring is its balance point, which a noiseless run can hold, so the
* first stage starts unbalanced
.ic v(xring.p1)={vdd/2} v(xring.n1)=0
