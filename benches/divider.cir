* divider bench circuit, parameters set by benches/divider.py

* ring clock through a kit inverter
* a pulse source's four breakpoints a cycle hold ngspice to steps of a few ps for half of every
* run, so runs that only count edges take the same pulse as an expression (vsmooth 1, vrate the
* clock in GHz, vedge the edge as a share of the period) and the pulse source is held at 0, while
* the runs that time fb and its supply current keep the pulse source (vsmooth 0)
vdrv drv 0 {vdd}
vsrc pulsed 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vsmooth smooth 0 0
vrate rate 0 {1e-9/period}
vedge edge_share 0 {edge/period}
bsrc src 0 v=v(pulsed)+v(smooth)*{vdd}*min(1, max(0, min((time*1e9*v(rate)-floor(time*1e9*v(rate)))/v(edge_share), (0.5+v(edge_share)-(time*1e9*v(rate)-floor(time*1e9*v(rate))))/v(edge_share))))
xdrv src 0 0 drv drv clk sky130_fd_sc_hd__inv_2

* divider on its own supply
vdiv dvdd 0 {vdd}
vp4 p4 0 {vdd*bit4}
vp3 p3 0 {vdd*bit3}
vp2 p2 0 {vdd*bit2}
vp1 p1 0 {vdd*bit1}
vp0 p0 0 {vdd*bit0}
xdut dvdd 0 clk p4 p3 p2 p1 p0 fb divider

* pfd flip-flop as fb load
xload fb 0 drv 0 0 drv drv fbq fbqb sky130_fd_sc_hd__dfrbp_1
