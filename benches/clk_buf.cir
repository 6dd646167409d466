* clk_mux and clk_buf bench circuit; control sources and parameters come from benches/clk_buf.py

* ring clock through a kit gate, which can stop it at any phase
vdrv drv 0 {vdd}
vsrc src 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
xring src run 0 0 drv drv ring sky130_fd_sc_hd__nand2_2

* reference through 50 ohm, 1 ns edges
vref refsrc 0 pulse(0 {vdd} 3n 1n 1n 19n 40n)
rref refsrc refpad 50
cpad refpad 0 1p
xrefbuf refpad 0 0 drv drv ref sky130_fd_sc_hd__buf_2

* logic controls through kit buffers
xbypass bypass_ctl 0 0 drv drv bypass sky130_fd_sc_hd__buf_1
xhold hold_ctl 0 0 drv drv hold sky130_fd_sc_hd__buf_1
xrun run_ctl 0 0 drv drv run sky130_fd_sc_hd__buf_1

* mux and buffer on their own supplies, 1 pF fabric load
vmux mvdd 0 {vdd}
vbuf bvdd 0 {vdd}
xmux mvdd 0 ring ref bypass hold muxout clk_mux
xbuf bvdd 0 muxout out clk_buf
cfabric out 0 1p
