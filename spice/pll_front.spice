* loop front end: bias, pfd, pump with its amplifier, filter and v2i
* the ring and divider close the loop from ring_supply back to fb

.subckt pll_front vdd vss ref_in fb p4 p3 p2 p1 p0 preset pd vctrl ring_supply vmid refq ref_out fb_out

* reference to the phase detector and to clk_mux
xbref ref_in vss vss vdd vdd ref sky130_fd_sc_hd__buf_2
xbrefq ref_in vss vss vdd vdd refq sky130_fd_sc_hd__buf_2

* logic inputs through kit buffers
xbp4 p4 vss vss vdd vdd pb4 sky130_fd_sc_hd__buf_1
xbp3 p3 vss vss vdd vdd pb3 sky130_fd_sc_hd__buf_1
xbp2 p2 vss vss vdd vdd pb2 sky130_fd_sc_hd__buf_1
xbp1 p1 vss vss vdd vdd pb1 sky130_fd_sc_hd__buf_1
xbp0 p0 vss vss vdd vdd pb0 sky130_fd_sc_hd__buf_1
xbpre preset vss vss vdd vdd presetq sky130_fd_sc_hd__buf_2
xipre presetq vss vss vdd vdd presetqb sky130_fd_sc_hd__inv_2
xbpd pd vss vss vdd vdd pdq sky130_fd_sc_hd__buf_1

xbias vdd vss pdq nbias pbias ifloor vmid bias_beta
xpfd vdd vss ref fb up upb dn dnb presetq pfd
xamp vdd vss nbias vctrl replica pump_amp
xpump vdd vss up upb dn dnb iunit ifloor pb4 pb3 pb2 pb1 pb0 vctrl replica pump
xfilter vdd vss vctrl presetq presetqb vmid pb4 pb3 pb2 pb1 pb0 loop_filter
xv2i vdd vss vctrl pdq ring_supply iunit v2i

* the phase detector's two inputs to the lock detector through matched buffers, so that the
* window sees the loop's own phase error and not the input buffer's delay
xbref_out ref vss vss vdd vdd ref_out sky130_fd_sc_hd__buf_2
xbfb_out fb vss vss vdd vdd fb_out sky130_fd_sc_hd__buf_2

.ends pll_front
