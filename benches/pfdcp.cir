* pfd and charge pump bench circuit, parameters and edge sources set by benches/pfdcp.py

* separate supplies so the analog front end's own current can be read
vana avdd 0 {vdd}
vdig dvdd 0 {vdd}
vosc rvdd 0 {vdd}

* reference and feedback through 50 ohm, then kit buffers as the logic would drive them
rref refsrc refin 50
xbref refin 0 0 dvdd dvdd ref sky130_fd_sc_hd__buf_2
rfb fbsrc fbin 50
xbfb fbin 0 0 dvdd dvdd fb sky130_fd_sc_hd__buf_2

* static controls through kit buffers
vpd pdsrc 0 0
xbpd pdsrc 0 0 dvdd dvdd pd sky130_fd_sc_hd__buf_1
vhold holdsrc 0 0
xbhold holdsrc 0 0 dvdd dvdd hold sky130_fd_sc_hd__buf_1
vpre presrc 0 0
xbpre presrc 0 0 dvdd dvdd preset sky130_fd_sc_hd__buf_2
xipre preset 0 0 dvdd dvdd presetb sky130_fd_sc_hd__inv_2
vp4 p4src 0 {vdd*bit4}
vp3 p3src 0 {vdd*bit3}
vp2 p2src 0 {vdd*bit2}
vp1 p1src 0 {vdd*bit1}
vp0 p0src 0 {vdd*bit0}
xbp4 p4src 0 0 dvdd dvdd p4 sky130_fd_sc_hd__buf_1
xbp3 p3src 0 0 dvdd dvdd p3 sky130_fd_sc_hd__buf_1
xbp2 p2src 0 0 dvdd dvdd p2 sky130_fd_sc_hd__buf_1
xbp1 p1src 0 0 dvdd dvdd p1 sky130_fd_sc_hd__buf_1
xbp0 p0src 0 0 dvdd dvdd p0 sky130_fd_sc_hd__buf_1
vb3 b3src 0 {vdd*band3}
vb2 b2src 0 {vdd*band2}
vb1 b1src 0 {vdd*band1}
vb0 b0src 0 {vdd*band0}
xbb3 b3src 0 0 dvdd dvdd band3 sky130_fd_sc_hd__buf_1
xbb2 b2src 0 0 dvdd dvdd band2 sky130_fd_sc_hd__buf_1
xbb1 b1src 0 0 dvdd dvdd band1 sky130_fd_sc_hd__buf_1
xbb0 b0src 0 0 dvdd dvdd band0 sky130_fd_sc_hd__buf_1

* front end under test
xbias avdd 0 pd nbias pbias ifloor vmid bias_beta
xpfd dvdd 0 ref fb up upb dn dnb 0 pfd
xamp avdd 0 nbias vctrl replica pump_amp
xpump avdd 0 up upb dn dnb iunit ifloor p4 p3 p2 p1 p0 vctrl replica pump
xfilter 0 vctrl preset presetb vmid loop_filter

* v2i with its ring, the ring clock loaded by the divider's first stage
xv2i rvdd 0 vctrl pd ring_supply iunit v2i
xdecoder rvdd 0 band3 band2 band1 band0 row3 row2 row1 row0 col3 col2 col1 col0 band_decoder
xring rvdd 0 ring_supply vmid row3 row2 row1 row0 col3 col2 col1 col0 clk ring
xdiv2 rvdd 0 clk divq divqb div2_tspc

* filter starts at the point under test
.ic v(vctrl)={vpoint} v(xfilter.plate)={vpoint}
