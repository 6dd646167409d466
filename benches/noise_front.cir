* pump, V/I and filter at the lock point, for their noise and small-signal parameters

vdd vdd 0 {vdd}
vss vss 0 0

* static logic through kit buffers; up and dn both on, as in the reset overlap
vpd pd_logic 0 dc 0
xpd pd_logic vss vss vdd vdd pd sky130_fd_sc_hd__buf_1
vup up_logic 0 dc {vdd}
xup up_logic vss vss vdd vdd up sky130_fd_sc_hd__buf_2
xupb up vss vss vdd vdd upb sky130_fd_sc_hd__inv_2
vdn dn_logic 0 dc {vdd}
xdn dn_logic vss vss vdd vdd dn sky130_fd_sc_hd__buf_2
xdnb dn vss vss vdd vdd dnb sky130_fd_sc_hd__inv_2
vp4 p4_logic 0 dc {vdd*bit4}
vp3 p3_logic 0 dc {vdd*bit3}
vp2 p2_logic 0 dc {vdd*bit2}
vp1 p1_logic 0 dc {vdd*bit1}
vp0 p0_logic 0 dc {vdd*bit0}
xp4 p4_logic vss vss vdd vdd p4 sky130_fd_sc_hd__buf_1
xp3 p3_logic vss vss vdd vdd p3 sky130_fd_sc_hd__buf_1
xp2 p2_logic vss vss vdd vdd p2 sky130_fd_sc_hd__buf_1
xp1 p1_logic vss vss vdd vdd p1 sky130_fd_sc_hd__buf_1
xp0 p0_logic vss vss vdd vdd p0 sky130_fd_sc_hd__buf_1

* bias, V/I and pump at the lock point
vctrl vctrl 0 dc {vlock} ac 1
xbias vdd vss pd nbias pbias ifloor vmid bias_beta
xv2i vdd vss vctrl pd supply iunit v2i
xpump vdd vss up upb dn dnb iunit ifloor p4 p3 p2 p1 p0 out replica pump

* the inductors hold the ring supply and the pump's outputs at their lock voltages for the
* operating point and leave them open for the noise analyses
vsupply supply_point 0 dc {vsupply}
lsupply supply_point supply 1e6
vout out_point 0 dc {vlock}
lout out_point out 1e6
lreplica out_point replica 1e6
iout 0 out dc 0 ac 1
isupply 0 supply dc 0 ac 1

* a second V/I into a held supply, for its transconductance and pole
xv2i_gain vdd vss vctrl pd supply_gain iunit_gain v2i
vheld supply_held 0 dc {vsupply}
vsense supply_held supply_gain dc 0
xunit iunit_gain iunit_gain vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
