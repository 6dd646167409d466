v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vctrl}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=preset}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=presetb}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=vmid}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 200 0 0 {name=rz L=9.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 230 0 0 {name=l2 lab=plate}
C {lab_pin.sym} -20 200 0 0 {name=l3 lab=vss}
T {Rz about 10 kohm at tt} -60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=c1 model=cap_mim_m3_1 W=24.6 L=24.6 MF=91 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l4 lab=plate}
C {lab_pin.sym} 400 230 0 0 {name=l5 lab=vss}
T {C1, 91 units} 340 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=c2 model=cap_mim_m3_1 W=24.6 L=24.6 MF=7 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l6 lab=vctrl}
C {lab_pin.sym} 800 230 0 0 {name=l7 lab=vss}
T {C2, same unit keeps C1/C2 = 91/7} 740 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=mpn W=8 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 170 0 0 {name=l8 lab=plate}
C {lab_pin.sym} 1180 200 0 0 {name=l9 lab=preset}
C {lab_pin.sym} 1220 230 0 0 {name=l10 lab=vmid}
C {lab_pin.sym} 1220 200 0 0 {name=l11 lab=vss}
T {plate preset, under 1 kohm, L 0.5 for low leakage} 1140 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=mpd W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 170 0 0 {name=l12 lab=plate}
C {lab_pin.sym} 1580 200 0 0 {name=l13 lab=presetb}
C {lab_pin.sym} 1620 230 0 0 {name=l14 lab=plate}
C {lab_pin.sym} 1620 200 0 0 {name=l15 lab=vss}
T {half-size dummy, cancels release charge} 1540 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=mvn W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 170 0 0 {name=l16 lab=vctrl}
C {lab_pin.sym} 1980 200 0 0 {name=l17 lab=preset}
C {lab_pin.sym} 2020 230 0 0 {name=l18 lab=vmid}
C {lab_pin.sym} 2020 200 0 0 {name=l19 lab=vss}
T {vctrl preset, only C2 behind it} 1940 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 460 0 0 {name=mvd W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 430 0 0 {name=l20 lab=vctrl}
C {lab_pin.sym} -20 460 0 0 {name=l21 lab=presetb}
C {lab_pin.sym} 20 490 0 0 {name=l22 lab=vctrl}
C {lab_pin.sym} 20 460 0 0 {name=l23 lab=vss}
T {half-size dummy, cancels release charge} -60 530 0 0 0.2 0.2 {}
C {capa.sym} 400 460 0 0 {name=cwv m=1 value=30f}
C {lab_pin.sym} 400 430 0 0 {name=l24 lab=vctrl}
C {lab_pin.sym} 400 490 0 0 {name=l25 lab=vss}
T {wire load, vctrl to v2i and amp} 340 530 0 0 0.2 0.2 {}
