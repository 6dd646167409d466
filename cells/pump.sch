v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=up}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=upb}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=dn}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=dnb}
C {ipin.sym} -400 -80 0 0 {name=p7 lab=iunit}
C {ipin.sym} -400 -60 0 0 {name=p8 lab=ifloor}
C {ipin.sym} -400 -40 0 0 {name=p9 lab=p4}
C {ipin.sym} -400 -20 0 0 {name=p10 lab=p3}
C {ipin.sym} -400 0 0 0 {name=p11 lab=p2}
C {ipin.sym} -400 20 0 0 {name=p12 lab=p1}
C {ipin.sym} -400 40 0 0 {name=p13 lab=p0}
C {iopin.sym} -400 60 0 0 {name=p14 lab=out}
C {iopin.sym} -400 80 0 0 {name=p15 lab=replica}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=mjoin W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=iunit}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=ifloor}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vss}
T {joins floor into unit diode} -60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=mref W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 170 0 0 {name=l5 lab=iunit}
C {lab_pin.sym} 380 200 0 0 {name=l6 lab=iunit}
C {lab_pin.sym} 420 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l8 lab=vss}
T {unit diode, long L for match} 340 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=mbp0 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 170 0 0 {name=l9 lab=nbp0}
C {lab_pin.sym} 780 200 0 0 {name=l10 lab=iunit}
C {lab_pin.sym} 820 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l12 lab=vss}
T {1x unit, weight of p0} 740 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=msp0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 170 0 0 {name=l13 lab=psum}
C {lab_pin.sym} 1180 200 0 0 {name=l14 lab=p0}
C {lab_pin.sym} 1220 230 0 0 {name=l15 lab=nbp0}
C {lab_pin.sym} 1220 200 0 0 {name=l16 lab=vss}
T {enable, 1x to keep drop equal} 1140 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=mbp1 W=4 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 170 0 0 {name=l17 lab=nbp1}
C {lab_pin.sym} 1580 200 0 0 {name=l18 lab=iunit}
C {lab_pin.sym} 1620 230 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1620 200 0 0 {name=l20 lab=vss}
T {2x unit, weight of p1} 1540 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=msp1 W=1 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 170 0 0 {name=l21 lab=psum}
C {lab_pin.sym} 1980 200 0 0 {name=l22 lab=p1}
C {lab_pin.sym} 2020 230 0 0 {name=l23 lab=nbp1}
C {lab_pin.sym} 2020 200 0 0 {name=l24 lab=vss}
T {enable, 2x to keep drop equal} 1940 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 460 0 0 {name=mbp2 W=4 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 430 0 0 {name=l25 lab=nbp2}
C {lab_pin.sym} -20 460 0 0 {name=l26 lab=iunit}
C {lab_pin.sym} 20 490 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 460 0 0 {name=l28 lab=vss}
T {4x unit, weight of p2} -60 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 460 0 0 {name=msp2 W=1 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 430 0 0 {name=l29 lab=psum}
C {lab_pin.sym} 380 460 0 0 {name=l30 lab=p2}
C {lab_pin.sym} 420 490 0 0 {name=l31 lab=nbp2}
C {lab_pin.sym} 420 460 0 0 {name=l32 lab=vss}
T {enable, 4x to keep drop equal} 340 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 460 0 0 {name=mbp3 W=4 L=2 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 430 0 0 {name=l33 lab=nbp3}
C {lab_pin.sym} 780 460 0 0 {name=l34 lab=iunit}
C {lab_pin.sym} 820 490 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 820 460 0 0 {name=l36 lab=vss}
T {8x unit, weight of p3} 740 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 460 0 0 {name=msp3 W=1 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 430 0 0 {name=l37 lab=psum}
C {lab_pin.sym} 1180 460 0 0 {name=l38 lab=p3}
C {lab_pin.sym} 1220 490 0 0 {name=l39 lab=nbp3}
C {lab_pin.sym} 1220 460 0 0 {name=l40 lab=vss}
T {enable, 8x to keep drop equal} 1140 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 460 0 0 {name=mbp4 W=4 L=2 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 430 0 0 {name=l41 lab=nbp4}
C {lab_pin.sym} 1580 460 0 0 {name=l42 lab=iunit}
C {lab_pin.sym} 1620 490 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1620 460 0 0 {name=l44 lab=vss}
T {16x unit, weight of p4} 1540 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 460 0 0 {name=msp4 W=1 L=0.15 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 430 0 0 {name=l45 lab=psum}
C {lab_pin.sym} 1980 460 0 0 {name=l46 lab=p4}
C {lab_pin.sym} 2020 490 0 0 {name=l47 lab=nbp4}
C {lab_pin.sym} 2020 460 0 0 {name=l48 lab=vss}
T {enable, 16x to keep drop equal} 1940 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 720 0 0 {name=mpd W=80 L=4 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 750 0 0 {name=l49 lab=psum}
C {lab_pin.sym} -20 720 0 0 {name=l50 lab=psum}
C {lab_pin.sym} 20 690 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 720 0 0 {name=l52 lab=vdd}
T {P x unit diode, L 4 against CLM} -60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 720 0 0 {name=mup W=80 L=4 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 750 0 0 {name=l53 lab=usrc}
C {lab_pin.sym} 380 720 0 0 {name=l54 lab=psum}
C {lab_pin.sym} 420 690 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 420 720 0 0 {name=l56 lab=vdd}
T {up source, W/L 20 leaves 0.4 V at 1.2 V} 340 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 720 0 0 {name=mpn W=80 L=4 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 750 0 0 {name=l57 lab=ndio}
C {lab_pin.sym} 780 720 0 0 {name=l58 lab=psum}
C {lab_pin.sym} 820 690 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 820 720 0 0 {name=l60 lab=vdd}
T {feeds down mirror 1:1, same as mup} 740 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 720 0 0 {name=mnd W=40 L=4 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 690 0 0 {name=l61 lab=ndio}
C {lab_pin.sym} 1180 720 0 0 {name=l62 lab=ndio}
C {lab_pin.sym} 1220 750 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1220 720 0 0 {name=l64 lab=vss}
T {down diode, L 4 against CLM} 1140 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 720 0 0 {name=mdn W=40 L=4 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 690 0 0 {name=l65 lab=dsrc}
C {lab_pin.sym} 1580 720 0 0 {name=l66 lab=ndio}
C {lab_pin.sym} 1620 750 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1620 720 0 0 {name=l68 lab=vss}
T {down sink, W/L 10 works down to 0.5 V} 1540 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 720 0 0 {name=msuo W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 750 0 0 {name=l69 lab=out}
C {lab_pin.sym} 1980 720 0 0 {name=l70 lab=upb}
C {lab_pin.sym} 2020 690 0 0 {name=l71 lab=usrc}
C {lab_pin.sym} 2020 720 0 0 {name=l72 lab=vdd}
T {lvt steer, W 4 keeps drop near 0.1 V} 1940 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 980 0 0 {name=msur W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1010 0 0 {name=l73 lab=replica}
C {lab_pin.sym} -20 980 0 0 {name=l74 lab=up}
C {lab_pin.sym} 20 950 0 0 {name=l75 lab=usrc}
C {lab_pin.sym} 20 980 0 0 {name=l76 lab=vdd}
T {same as out steer} -60 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 980 0 0 {name=msdo W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 950 0 0 {name=l77 lab=out}
C {lab_pin.sym} 380 980 0 0 {name=l78 lab=dn}
C {lab_pin.sym} 420 1010 0 0 {name=l79 lab=dsrc}
C {lab_pin.sym} 420 980 0 0 {name=l80 lab=vss}
T {small steer, low injection} 340 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 980 0 0 {name=msdr W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 950 0 0 {name=l81 lab=replica}
C {lab_pin.sym} 780 980 0 0 {name=l82 lab=dnb}
C {lab_pin.sym} 820 1010 0 0 {name=l83 lab=dsrc}
C {lab_pin.sym} 820 980 0 0 {name=l84 lab=vss}
T {same as out steer} 740 1050 0 0 0.2 0.2 {}
C {capa.sym} 1200 980 0 0 {name=cwout m=1 value=20f}
C {lab_pin.sym} 1200 950 0 0 {name=l85 lab=out}
C {lab_pin.sym} 1200 1010 0 0 {name=l86 lab=vss}
T {wire load, route to filter} 1140 1050 0 0 0.2 0.2 {}
C {capa.sym} 1600 980 0 0 {name=cwrep m=1 value=10f}
C {lab_pin.sym} 1600 950 0 0 {name=l87 lab=replica}
C {lab_pin.sym} 1600 1010 0 0 {name=l88 lab=vss}
T {wire load, route to amp} 1540 1050 0 0 0.2 0.2 {}
C {capa.sym} 2000 980 0 0 {name=cwiu m=1 value=20f}
C {lab_pin.sym} 2000 950 0 0 {name=l89 lab=iunit}
C {lab_pin.sym} 2000 1010 0 0 {name=l90 lab=vss}
T {wire load, route from v2i} 1940 1050 0 0 0.2 0.2 {}
