v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=nbias}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=inp}
C {opin.sym} -400 -120 0 0 {name=p5 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=mt W=4 L=2 nf=1 mult=24 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vss}
T {tail, 24x bias unit} -60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 200 0 0 {name=m1 W=4 L=0.9 nf=1 mult=6 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 170 0 0 {name=l5 lab=f1}
C {lab_pin.sym} 380 200 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 420 230 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 420 200 0 0 {name=l8 lab=vss}
T {native pair for 0.5 V input} 340 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 200 0 0 {name=m2 W=4 L=0.9 nf=1 mult=6 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 170 0 0 {name=l9 lab=f2}
C {lab_pin.sym} 780 200 0 0 {name=l10 lab=out}
C {lab_pin.sym} 820 230 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 820 200 0 0 {name=l12 lab=vss}
T {native pair, matched to m1} 740 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=mp1 W=4 L=2 nf=1 mult=30 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 230 0 0 {name=l13 lab=f1}
C {lab_pin.sym} 1180 200 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 1220 170 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 200 0 0 {name=l16 lab=vdd}
T {fold source, 30x unit: sinks or sources the whole pump current, up to 48 uA at ff, while a long pulse steers one side off the replica} 1140 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=mp2 W=4 L=2 nf=1 mult=30 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 230 0 0 {name=l17 lab=f2}
C {lab_pin.sym} 1580 200 0 0 {name=l18 lab=pb}
C {lab_pin.sym} 1620 170 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1620 200 0 0 {name=l20 lab=vdd}
T {fold source, matched to mp1} 1540 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=mc1 W=8 L=1 nf=1 mult=18 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 230 0 0 {name=l21 lab=a1}
C {lab_pin.sym} 1980 200 0 0 {name=l22 lab=pc}
C {lab_pin.sym} 2020 170 0 0 {name=l23 lab=f1}
C {lab_pin.sym} 2020 200 0 0 {name=l24 lab=vdd}
T {cascode, mcd density so fold Vsd = I R} 1940 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 460 0 0 {name=mc2 W=8 L=1 nf=1 mult=18 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 490 0 0 {name=l25 lab=out}
C {lab_pin.sym} -20 460 0 0 {name=l26 lab=pc}
C {lab_pin.sym} 20 430 0 0 {name=l27 lab=f2}
C {lab_pin.sym} 20 460 0 0 {name=l28 lab=vdd}
T {cascode, matched to mc1} -60 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 460 0 0 {name=mn1 W=4 L=2 nf=1 mult=3 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 430 0 0 {name=l29 lab=a1}
C {lab_pin.sym} 380 460 0 0 {name=l30 lab=a1}
C {lab_pin.sym} 420 490 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 460 0 0 {name=l32 lab=vss}
T {output mirror diode} 340 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 460 0 0 {name=mn2 W=4 L=2 nf=1 mult=3 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 430 0 0 {name=l33 lab=out}
C {lab_pin.sym} 780 460 0 0 {name=l34 lab=a1}
C {lab_pin.sym} 820 490 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 820 460 0 0 {name=l36 lab=vss}
T {output mirror, matched} 740 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 460 0 0 {name=mbn W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 430 0 0 {name=l37 lab=pb}
C {lab_pin.sym} 1180 460 0 0 {name=l38 lab=nbias}
C {lab_pin.sym} 1220 490 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1220 460 0 0 {name=l40 lab=vss}
T {one bias unit for pb} 1140 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 460 0 0 {name=mbp W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 490 0 0 {name=l41 lab=pb}
C {lab_pin.sym} 1580 460 0 0 {name=l42 lab=pb}
C {lab_pin.sym} 1620 430 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1620 460 0 0 {name=l44 lab=vdd}
T {pb diode, unit of mp1/mp2} 1540 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 460 0 0 {name=mcn W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 430 0 0 {name=l45 lab=pc}
C {lab_pin.sym} 1980 460 0 0 {name=l46 lab=nbias}
C {lab_pin.sym} 2020 490 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2020 460 0 0 {name=l48 lab=vss}
T {one bias unit for pc} 1940 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=mcd W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 750 0 0 {name=l49 lab=pc}
C {lab_pin.sym} -20 720 0 0 {name=l50 lab=pc}
C {lab_pin.sym} 20 690 0 0 {name=l51 lab=cs}
C {lab_pin.sym} 20 720 0 0 {name=l52 lab=vdd}
T {copy of cascode Vsg} -60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 720 0 0 {name=rc L=130 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 690 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 400 750 0 0 {name=l54 lab=cs}
C {lab_pin.sym} 380 720 0 0 {name=l55 lab=vss}
T {sets fold headroom, tracks bias R} 340 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 720 0 0 {name=cout model=cap_mim_m3_1 W=20 L=20 MF=3 spiceprefix=X}
C {lab_pin.sym} 800 690 0 0 {name=l56 lab=out}
C {lab_pin.sym} 800 750 0 0 {name=l57 lab=vss}
T {dominant pole, holds replica; 3 units with the 3x currents, so the amplifier's bandwidth stays} 740 790 0 0 0.2 0.2 {}
