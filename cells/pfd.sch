v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=fb}
C {opin.sym} -400 -120 0 0 {name=p5 lab=up}
C {opin.sym} -400 -100 0 0 {name=p6 lab=upb}
C {opin.sym} -400 -80 0 0 {name=p7 lab=dn}
C {opin.sym} -400 -60 0 0 {name=p8 lab=dnb}
C {ipin.sym} -400 -40 0 0 {name=p9 lab=hold}
C {sky130_stdcells/dfrbp_1.sym} 0 200 0 0 {name=xup VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 180 0 0 {name=l1 lab=ref}
C {lab_pin.sym} -90 200 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -90 220 0 0 {name=l3 lab=rstb}
C {lab_pin.sym} 90 180 0 0 {name=l4 lab=qup}
C {lab_pin.sym} 90 200 0 0 {name=l5 lab=qupb}
T {kit flop, D tied high} -60 270 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 400 200 0 0 {name=xdn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 310 180 0 0 {name=l6 lab=fb}
C {lab_pin.sym} 310 200 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 310 220 0 0 {name=l8 lab=rstb}
C {lab_pin.sym} 490 180 0 0 {name=l9 lab=qdn}
C {lab_pin.sym} 490 200 0 0 {name=l10 lab=qdnb}
T {same flop as up, matched} 340 270 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 800 200 0 0 {name=xand VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 740 180 0 0 {name=l11 lab=qup}
C {lab_pin.sym} 740 220 0 0 {name=l12 lab=qdn}
C {lab_pin.sym} 860 200 0 0 {name=l13 lab=rst0}
T {both high starts reset} 740 270 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 1200 200 0 0 {name=xdly1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1160 200 0 0 {name=l14 lab=rst0}
C {lab_pin.sym} 1240 200 0 0 {name=l15 lab=rst1}
T {reset delay, no dead zone} 1140 270 0 0 0.2 0.2 {}
C {sky130_stdcells/and2b_1.sym} 1600 200 0 0 {name=xdly2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1540 180 0 0 {name=l16 lab=hold}
C {lab_pin.sym} 1540 220 0 0 {name=l18 lab=rst1}
C {lab_pin.sym} 1660 200 0 0 {name=l17 lab=rstb}
T {drives both reset pins, held low while the preset holds the pump off} 1540 270 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 2000 200 0 0 {name=xupo VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1960 200 0 0 {name=l18 lab=qupb}
C {lab_pin.sym} 2040 200 0 0 {name=l19 lab=up}
T {one stage from Q_N} 1940 270 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 0 460 0 0 {name=xupbo VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 460 0 0 {name=l20 lab=qup}
C {lab_pin.sym} 40 460 0 0 {name=l21 lab=upb}
T {one stage from Q, matches up} -60 530 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 400 460 0 0 {name=xdno VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 460 0 0 {name=l22 lab=qdnb}
C {lab_pin.sym} 440 460 0 0 {name=l23 lab=dn}
T {one stage from Q_N} 340 530 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 800 460 0 0 {name=xdnbo VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 460 0 0 {name=l24 lab=qdn}
C {lab_pin.sym} 840 460 0 0 {name=l25 lab=dnb}
T {one stage from Q, matches dn} 740 530 0 0 0.2 0.2 {}
C {capa.sym} 1200 460 0 0 {name=cwup m=1 value=5f}
C {lab_pin.sym} 1200 430 0 0 {name=l26 lab=up}
C {lab_pin.sym} 1200 490 0 0 {name=l27 lab=vss}
T {wire load, route to pump} 1140 530 0 0 0.2 0.2 {}
C {capa.sym} 1600 460 0 0 {name=cwupb m=1 value=5f}
C {lab_pin.sym} 1600 430 0 0 {name=l28 lab=upb}
C {lab_pin.sym} 1600 490 0 0 {name=l29 lab=vss}
T {wire load, route to pump} 1540 530 0 0 0.2 0.2 {}
C {capa.sym} 2000 460 0 0 {name=cwdn m=1 value=5f}
C {lab_pin.sym} 2000 430 0 0 {name=l30 lab=dn}
C {lab_pin.sym} 2000 490 0 0 {name=l31 lab=vss}
T {wire load, route to pump} 1940 530 0 0 0.2 0.2 {}
C {capa.sym} 0 720 0 0 {name=cwdnb m=1 value=5f}
C {lab_pin.sym} 0 690 0 0 {name=l32 lab=dnb}
C {lab_pin.sym} 0 750 0 0 {name=l33 lab=vss}
T {wire load, route to pump} -60 790 0 0 0.2 0.2 {}
