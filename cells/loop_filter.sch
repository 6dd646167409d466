v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=preset}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=presetb}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vmid}
C {ipin.sym} -400 -80 0 0 {name=p7 lab=p4}
C {ipin.sym} -400 -60 0 0 {name=p8 lab=p3}
C {ipin.sym} -400 -40 0 0 {name=p9 lab=p2}
C {ipin.sym} -400 -20 0 0 {name=p10 lab=p1}
C {ipin.sym} -400 0 0 0 {name=p11 lab=p0}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 200 0 0 {name=rza L=8.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 230 0 0 {name=l2 lab=n1}
C {lab_pin.sym} -20 200 0 0 {name=l3 lab=vss}
T {Rz at N 28-32, 9.1 kohm at tt with the switch} -60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 200 0 0 {name=rzb L=1.66 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 170 0 0 {name=l4 lab=n1}
C {lab_pin.sym} 400 230 0 0 {name=l5 lab=n2}
C {lab_pin.sym} 380 200 0 0 {name=l6 lab=vss}
T {adds 1.3 kohm for N 22-26} 340 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 200 0 0 {name=rzc L=1.91 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 800 170 0 0 {name=l7 lab=n2}
C {lab_pin.sym} 800 230 0 0 {name=l8 lab=plate}
C {lab_pin.sym} 780 200 0 0 {name=l9 lab=vss}
T {adds 1.3 kohm for N 16-20} 740 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=c1 model=cap_mim_m3_1 W=24.6 L=24.6 MF=98 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l10 lab=plate}
C {lab_pin.sym} 1200 230 0 0 {name=l11 lab=vss}
T {C1, 98 units, C1/C2 17.7 with the vctrl loads, so the phase boost stays near its peak over the passive corners and the ring gain's fall at the window top} 1140 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 200 0 0 {name=c2 model=cap_mim_m3_1 W=24.6 L=24.6 MF=5 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=l12 lab=vctrl}
C {lab_pin.sym} 1600 230 0 0 {name=l13 lab=vss}
T {C2, same unit as C1} 1540 270 0 0 0.2 0.2 {}
C {capa.sym} 2000 200 0 0 {name=cwv m=1 value=30f}
C {lab_pin.sym} 2000 170 0 0 {name=l14 lab=vctrl}
C {lab_pin.sym} 2000 230 0 0 {name=l15 lab=vss}
T {wire load, vctrl to v2i and amp} 1940 270 0 0 0.2 0.2 {}
C {capa.sym} 2400 200 0 0 {name=cwr m=1 value=5f}
C {lab_pin.sym} 2400 170 0 0 {name=l16 lab=n1}
C {lab_pin.sym} 2400 230 0 0 {name=l17 lab=vss}
T {wire load, Rz taps} 2340 270 0 0 0.2 0.2 {}
C {capa.sym} 2800 200 0 0 {name=cws m=1 value=5f}
C {lab_pin.sym} 2800 170 0 0 {name=l18 lab=n2}
C {lab_pin.sym} 2800 230 0 0 {name=l19 lab=vss}
T {wire load, Rz taps} 2740 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 460 0 0 {name=mnh W=16 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 430 0 0 {name=l20 lab=n1}
C {lab_pin.sym} -20 460 0 0 {name=l21 lab=selh}
C {lab_pin.sym} 20 490 0 0 {name=l22 lab=plate}
C {lab_pin.sym} 20 460 0 0 {name=l23 lab=vss}
T {shorts rzb and rzc, lvt for under 300 ohm mid-rail} -60 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 460 0 0 {name=mph W=32 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 430 0 0 {name=l24 lab=n1}
C {lab_pin.sym} 380 460 0 0 {name=l25 lab=selhb}
C {lab_pin.sym} 420 490 0 0 {name=l26 lab=plate}
C {lab_pin.sym} 420 460 0 0 {name=l27 lab=vdd}
T {pair of mnh, minimum lvt length} 340 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 460 0 0 {name=mnm W=16 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 430 0 0 {name=l28 lab=n2}
C {lab_pin.sym} 780 460 0 0 {name=l29 lab=selm}
C {lab_pin.sym} 820 490 0 0 {name=l30 lab=plate}
C {lab_pin.sym} 820 460 0 0 {name=l31 lab=vss}
T {shorts rzc} 740 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 460 0 0 {name=mpm W=32 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 430 0 0 {name=l32 lab=n2}
C {lab_pin.sym} 1180 460 0 0 {name=l33 lab=selmb}
C {lab_pin.sym} 1220 490 0 0 {name=l34 lab=plate}
C {lab_pin.sym} 1220 460 0 0 {name=l35 lab=vdd}
T {pair of mnm} 1140 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=mpn W=8 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 690 0 0 {name=l36 lab=plate}
C {lab_pin.sym} -20 720 0 0 {name=l37 lab=preset}
C {lab_pin.sym} 20 750 0 0 {name=l38 lab=vmid}
C {lab_pin.sym} 20 720 0 0 {name=l39 lab=vss}
T {plate preset, under 1 kohm, L 0.5 for low leakage} -60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 720 0 0 {name=mpd W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 690 0 0 {name=l40 lab=plate}
C {lab_pin.sym} 380 720 0 0 {name=l41 lab=presetb}
C {lab_pin.sym} 420 750 0 0 {name=l42 lab=plate}
C {lab_pin.sym} 420 720 0 0 {name=l43 lab=vss}
T {half-size dummy, cancels release charge} 340 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 720 0 0 {name=mvn W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 690 0 0 {name=l44 lab=vctrl}
C {lab_pin.sym} 780 720 0 0 {name=l45 lab=preset}
C {lab_pin.sym} 820 750 0 0 {name=l46 lab=vmid}
C {lab_pin.sym} 820 720 0 0 {name=l47 lab=vss}
T {vctrl preset, only C2 behind it} 740 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 720 0 0 {name=mvd W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 690 0 0 {name=l48 lab=vctrl}
C {lab_pin.sym} 1180 720 0 0 {name=l49 lab=presetb}
C {lab_pin.sym} 1220 750 0 0 {name=l50 lab=vctrl}
C {lab_pin.sym} 1220 720 0 0 {name=l51 lab=vss}
T {half-size dummy, cancels release charge} 1140 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 980 0 0 {name=mmn4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 950 0 0 {name=l52 lab=selmb}
C {lab_pin.sym} -20 980 0 0 {name=l53 lab=p4}
C {lab_pin.sym} 20 1010 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 20 980 0 0 {name=l55 lab=vss}
T {P 11 and up, static} -60 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 980 0 0 {name=mmn3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 950 0 0 {name=l56 lab=selmb}
C {lab_pin.sym} 380 980 0 0 {name=l57 lab=p3}
C {lab_pin.sym} 420 1010 0 0 {name=l58 lab=xm1}
C {lab_pin.sym} 420 980 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 980 0 0 {name=mmn2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 950 0 0 {name=l60 lab=xm1}
C {lab_pin.sym} 780 980 0 0 {name=l61 lab=p2}
C {lab_pin.sym} 820 1010 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 820 980 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 980 0 0 {name=mmn1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 950 0 0 {name=l64 lab=xm1}
C {lab_pin.sym} 1180 980 0 0 {name=l65 lab=p1}
C {lab_pin.sym} 1220 1010 0 0 {name=l66 lab=xm2}
C {lab_pin.sym} 1220 980 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 980 0 0 {name=mmn0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 950 0 0 {name=l68 lab=xm2}
C {lab_pin.sym} 1580 980 0 0 {name=l69 lab=p0}
C {lab_pin.sym} 1620 1010 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1620 980 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 980 0 0 {name=mmp4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 950 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 1980 980 0 0 {name=l73 lab=p4}
C {lab_pin.sym} 2020 1010 0 0 {name=l74 lab=ym1}
C {lab_pin.sym} 2020 980 0 0 {name=l75 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 980 0 0 {name=mmp3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 950 0 0 {name=l76 lab=ym1}
C {lab_pin.sym} 2380 980 0 0 {name=l77 lab=p3}
C {lab_pin.sym} 2420 1010 0 0 {name=l78 lab=selmb}
C {lab_pin.sym} 2420 980 0 0 {name=l79 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 980 0 0 {name=mmp2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 950 0 0 {name=l80 lab=ym1}
C {lab_pin.sym} 2780 980 0 0 {name=l81 lab=p2}
C {lab_pin.sym} 2820 1010 0 0 {name=l82 lab=ym2}
C {lab_pin.sym} 2820 980 0 0 {name=l83 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3200 980 0 0 {name=mmp1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 950 0 0 {name=l84 lab=ym2}
C {lab_pin.sym} 3180 980 0 0 {name=l85 lab=p1}
C {lab_pin.sym} 3220 1010 0 0 {name=l86 lab=selmb}
C {lab_pin.sym} 3220 980 0 0 {name=l87 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3600 980 0 0 {name=mmp0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 950 0 0 {name=l88 lab=ym2}
C {lab_pin.sym} 3580 980 0 0 {name=l89 lab=p0}
C {lab_pin.sym} 3620 1010 0 0 {name=l90 lab=selmb}
C {lab_pin.sym} 3620 980 0 0 {name=l91 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4000 980 0 0 {name=mmni W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4020 950 0 0 {name=l92 lab=selm}
C {lab_pin.sym} 3980 980 0 0 {name=l93 lab=selmb}
C {lab_pin.sym} 4020 1010 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 4020 980 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4400 980 0 0 {name=mmpi W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4420 950 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 4380 980 0 0 {name=l97 lab=selmb}
C {lab_pin.sym} 4420 1010 0 0 {name=l98 lab=selm}
C {lab_pin.sym} 4420 980 0 0 {name=l99 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1240 0 0 {name=mhn4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1210 0 0 {name=l100 lab=selhb}
C {lab_pin.sym} -20 1240 0 0 {name=l101 lab=p4}
C {lab_pin.sym} 20 1270 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 20 1240 0 0 {name=l103 lab=vss}
T {P 14 and up, static} -60 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1240 0 0 {name=mhn3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1210 0 0 {name=l104 lab=selhb}
C {lab_pin.sym} 380 1240 0 0 {name=l105 lab=p3}
C {lab_pin.sym} 420 1270 0 0 {name=l106 lab=xh1}
C {lab_pin.sym} 420 1240 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1240 0 0 {name=mhn2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1210 0 0 {name=l108 lab=xh1}
C {lab_pin.sym} 780 1240 0 0 {name=l109 lab=p2}
C {lab_pin.sym} 820 1270 0 0 {name=l110 lab=xh2}
C {lab_pin.sym} 820 1240 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1240 0 0 {name=mhn1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1210 0 0 {name=l112 lab=xh2}
C {lab_pin.sym} 1180 1240 0 0 {name=l113 lab=p1}
C {lab_pin.sym} 1220 1270 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 1220 1240 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1240 0 0 {name=mhp4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1210 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 1580 1240 0 0 {name=l117 lab=p4}
C {lab_pin.sym} 1620 1270 0 0 {name=l118 lab=yh1}
C {lab_pin.sym} 1620 1240 0 0 {name=l119 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1240 0 0 {name=mhp3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 1210 0 0 {name=l120 lab=yh1}
C {lab_pin.sym} 1980 1240 0 0 {name=l121 lab=p3}
C {lab_pin.sym} 2020 1270 0 0 {name=l122 lab=selhb}
C {lab_pin.sym} 2020 1240 0 0 {name=l123 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1240 0 0 {name=mhp2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 1210 0 0 {name=l124 lab=yh1}
C {lab_pin.sym} 2380 1240 0 0 {name=l125 lab=p2}
C {lab_pin.sym} 2420 1270 0 0 {name=l126 lab=selhb}
C {lab_pin.sym} 2420 1240 0 0 {name=l127 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1240 0 0 {name=mhp1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 1210 0 0 {name=l128 lab=yh1}
C {lab_pin.sym} 2780 1240 0 0 {name=l129 lab=p1}
C {lab_pin.sym} 2820 1270 0 0 {name=l130 lab=selhb}
C {lab_pin.sym} 2820 1240 0 0 {name=l131 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1240 0 0 {name=mhni W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 1210 0 0 {name=l132 lab=selh}
C {lab_pin.sym} 3180 1240 0 0 {name=l133 lab=selhb}
C {lab_pin.sym} 3220 1270 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 3220 1240 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1240 0 0 {name=mhpi W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 1210 0 0 {name=l136 lab=vdd}
C {lab_pin.sym} 3580 1240 0 0 {name=l137 lab=selhb}
C {lab_pin.sym} 3620 1270 0 0 {name=l138 lab=selh}
C {lab_pin.sym} 3620 1240 0 0 {name=l139 lab=vdd}
