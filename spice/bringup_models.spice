* behavioural stand-ins used only while the loop is brought up, one block at a time
* each has the ports of the transistor block it replaces

.model bring_adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model bring_dac dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.model bring_dff d_dff(clk_delay=50p set_delay=50p reset_delay=50p rise_delay=10p fall_delay=10p)
.model bring_and d_and(rise_delay=300p fall_delay=10p)
.model bring_or d_or(rise_delay=10p fall_delay=10p)
.model bring_high d_pullup
.model bring_zero d_pulldown

.subckt pfd_model vdd vss ref fb up upb dn dnb hold
aref [ref fb hold] [dref dfb dhold] bring_adc
ahigh one bring_high
aup one dref zero reset qup qupb bring_dff
adn one dfb zero reset qdn qdnb bring_dff
azero zero bring_zero
aand [qup qdn] both bring_and
ahold [both dhold] reset bring_or
aout [qup qupb qdn qdnb] [up upb dn dnb] bring_dac
.ends pfd_model

.subckt bias_model vdd vss pd nbias pbias ifloor vmid
vmidsrc vmidint vss 0.85
rmid vmidint vmid 500
vn nbias vss 0.6
vp pbias vss 1.2
ifl vdd ifloor 0.2u
.ends bias_model

.subckt pump_model vdd vss up upb dn dnb iunit ifloor p4 p3 p2 p1 p0 out replica icp=27u
runit iunit vss 10k
rfloor ifloor vss 10k
bpump 0 out i = {icp} * (0.5 + 0.5*tanh(20*(v(up) - 0.9)) - 0.5 - 0.5*tanh(20*(v(dn) - 0.9)))
.ends pump_model

.subckt pump_amp_model vdd vss nbias inp out
efollow out vss inp vss 1
.ends pump_amp_model

.subckt loop_filter_model vdd vss vctrl preset presetb vmid p4 p3 p2 p1 p0 rz=10k c1=110p c2=8.5p
rz vctrl plate {rz}
cone plate vss {c1}
ctwo vctrl vss {c2}
svctrl vctrl vmid preset vss bring_switch
splate plate vmid preset vss bring_switch
.model bring_switch sw(vt=0.9 vh=0.1 ron=200 roff=1e12)
.ends loop_filter_model

.subckt v2i_model vdd vss vctrl pd ring_supply iunit gm=2m vt=0.4 gamma=1.953e-3
bring vdd ring_supply i = {gm} * max(v(vctrl) - {vt}, 0)
bunit vdd iunit i = {gamma} * {gm} * max(v(vctrl) - {vt}, 0)
* output resistance of the mirror, so that the ring supply node always has a conductance
rout vdd ring_supply 200k
.ends v2i_model
