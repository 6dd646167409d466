* feedback divider, n = 2p for p = 8 to 16

.subckt divider vdd vss clk p4 p3 p2 p1 p0 fb

* prescaler
xprescale vdd vss clk c0 c0b div2_tspc

* 2/3 chain
xcell0 vdd vss c0 p0 mod1 mod0 c1 div23_cell
xcell1 vdd vss c1 p1 mod2 mod1 c2 div23_cell
xcell2 vdd vss c2 p2 mod2_in mod2 c3 div23_cell
xcell3 vdd vss c3 p3 vdd mod3 c4 div23_cell

* range extension
* cell 3 joins the chain only when p4 is set; otherwise cell 2 sees a constant modulus request (mod2_in = mod3 or not p4)
xextinvp p4_b p4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xextinvn p4_b p4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xextnorpa ext_u mod3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xextnorpb ext_n p4_b ext_u vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xextnorna ext_n mod3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xextnornb ext_n p4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xextbufp mod2_in ext_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xextbufn mod2_in ext_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* fb driver
* mod0 is registered on c0 inside cell 0, so the fb edge sits a fixed delay after a ring edge for every p
xfb1p fb_b mod0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb1n fb_b mod0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfb2p fb fb_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfb2n fb fb_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* wire loads
cwire_c0 c0 vss 4f
cwire_c1 c1 vss 4f
cwire_c2 c2 vss 4f
cwire_c3 c3 vss 4f
cwire_mod0 mod0 vss 3f
cwire_fb fb vss 20f

.ends divider
