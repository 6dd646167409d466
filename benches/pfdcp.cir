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
* the matched buffers of ref_out and fb_out load the phase detector's inputs
xbref_out ref 0 0 dvdd dvdd ref_out sky130_fd_sc_hd__buf_2
xbfb_out fb 0 0 dvdd dvdd fb_out sky130_fd_sc_hd__buf_2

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

* band lines for the ring decks, kept ahead of the front end in every deck because kit devices
* draw their mismatch in netlist order, so a seed gives the same front end with or without the ring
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
xfilter avdd 0 vctrl preset presetb vmid p4 p3 p2 p1 p0 loop_filter

* v2i, whose ring is added by the ring decks
xv2i rvdd 0 vctrl pd ring_supply iunit v2i

* both filter plates held at the point under test until release, so a deck can run several points
vset setsrc 0 {vpoint}
vsetctl setctl 0 pwl(0 {vdd*hold} {release} {vdd*hold} {release+100p} 0)
sset vctrl setsrc setctl 0 preset_switch
ssetplate xfilter.plate setsrc setctl 0 preset_switch
.model preset_switch sw vt={vdd/2} ron=0.1 roff=1e15
