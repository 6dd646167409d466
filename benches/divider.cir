* divider bench circuit, parameters set by benches/divider.py

* ring clock through a kit inverter
vdrv drv 0 {vdd}
vsrc src 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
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
