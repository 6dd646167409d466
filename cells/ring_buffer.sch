v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -1200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1200 -1180 0 0 {name=p2 lab=vss}
C {ipin.sym} -1200 -1160 0 0 {name=p3 lab=inp}
C {ipin.sym} -1200 -1140 0 0 {name=p4 lab=inn}
C {opin.sym} -1200 -1120 0 0 {name=p5 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 -600 0 0 {name=XCCA model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} -800 -630 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -800 -570 0 0 {name=l2 lab=aa}
T {ac coupling, about 8x the inverter input} -750 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -700 0 0 {name=MP1A W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -480 -670 0 0 {name=l3 lab=ba}
C {lab_pin.sym} -480 -730 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} -520 -700 0 0 {name=l5 lab=aa}
C {lab_pin.sym} -480 -700 0 0 {name=l6 lab=vdd}
T {self-biased at its trip point} -450 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -500 0 0 {name=MN1A W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -480 -530 0 0 {name=l7 lab=ba}
C {lab_pin.sym} -480 -470 0 0 {name=l8 lab=vss}
C {lab_pin.sym} -520 -500 0 0 {name=l9 lab=aa}
C {lab_pin.sym} -480 -500 0 0 {name=l10 lab=vss}
T {self-biased at its trip point} -450 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -700 0 0 {name=MRNA W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 -730 0 0 {name=l11 lab=aa}
C {lab_pin.sym} -180 -670 0 0 {name=l12 lab=ba}
C {lab_pin.sym} -220 -700 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -180 -700 0 0 {name=l14 lab=vss}
T {feedback resistor, bias settles in a few cycles} -150 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -500 0 0 {name=MRPA W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 -470 0 0 {name=l15 lab=aa}
C {lab_pin.sym} -180 -530 0 0 {name=l16 lab=ba}
C {lab_pin.sym} -220 -500 0 0 {name=l17 lab=vss}
C {lab_pin.sym} -180 -500 0 0 {name=l18 lab=vdd}
T {feedback resistor, bias settles in a few cycles} -150 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -700 0 0 {name=MP2A W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -670 0 0 {name=l19 lab=ca}
C {lab_pin.sym} 120 -730 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 80 -700 0 0 {name=l21 lab=ba}
C {lab_pin.sym} 120 -700 0 0 {name=l22 lab=vdd}
T {restores full swing} 150 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -500 0 0 {name=MN2A W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -530 0 0 {name=l23 lab=ca}
C {lab_pin.sym} 120 -470 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 80 -500 0 0 {name=l25 lab=ba}
C {lab_pin.sym} 120 -500 0 0 {name=l26 lab=vss}
T {restores full swing} 150 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 0 0 0 {name=XCCB model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} -800 -30 0 0 {name=l27 lab=inn}
C {lab_pin.sym} -800 30 0 0 {name=l28 lab=ab}
T {ac coupling, about 8x the inverter input} -750 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -100 0 0 {name=MP1B W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -480 -70 0 0 {name=l29 lab=bb}
C {lab_pin.sym} -480 -130 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} -520 -100 0 0 {name=l31 lab=ab}
C {lab_pin.sym} -480 -100 0 0 {name=l32 lab=vdd}
T {self-biased at its trip point} -450 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 100 0 0 {name=MN1B W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -480 70 0 0 {name=l33 lab=bb}
C {lab_pin.sym} -480 130 0 0 {name=l34 lab=vss}
C {lab_pin.sym} -520 100 0 0 {name=l35 lab=ab}
C {lab_pin.sym} -480 100 0 0 {name=l36 lab=vss}
T {self-biased at its trip point} -450 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -100 0 0 {name=MRNB W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 -130 0 0 {name=l37 lab=ab}
C {lab_pin.sym} -180 -70 0 0 {name=l38 lab=bb}
C {lab_pin.sym} -220 -100 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} -180 -100 0 0 {name=l40 lab=vss}
T {feedback resistor, bias settles in a few cycles} -150 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 100 0 0 {name=MRPB W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 130 0 0 {name=l41 lab=ab}
C {lab_pin.sym} -180 70 0 0 {name=l42 lab=bb}
C {lab_pin.sym} -220 100 0 0 {name=l43 lab=vss}
C {lab_pin.sym} -180 100 0 0 {name=l44 lab=vdd}
T {feedback resistor, bias settles in a few cycles} -150 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=MP2B W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -70 0 0 {name=l45 lab=cb}
C {lab_pin.sym} 120 -130 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 80 -100 0 0 {name=l47 lab=bb}
C {lab_pin.sym} 120 -100 0 0 {name=l48 lab=vdd}
T {restores full swing} 150 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MN2B W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 70 0 0 {name=l49 lab=cb}
C {lab_pin.sym} 120 130 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 80 100 0 0 {name=l51 lab=bb}
C {lab_pin.sym} 120 100 0 0 {name=l52 lab=vss}
T {restores full swing} 150 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -700 0 0 {name=MP3 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -670 0 0 {name=l53 lab=out}
C {lab_pin.sym} 420 -730 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 380 -700 0 0 {name=l55 lab=ca}
C {lab_pin.sym} 420 -700 0 0 {name=l56 lab=vdd}
T {drives the divider and clock mux} 450 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -500 0 0 {name=MN3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -530 0 0 {name=l57 lab=out}
C {lab_pin.sym} 420 -470 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 380 -500 0 0 {name=l59 lab=ca}
C {lab_pin.sym} 420 -500 0 0 {name=l60 lab=vss}
T {drives the divider and clock mux} 450 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MP3B W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -70 0 0 {name=l61 lab=dummy}
C {lab_pin.sym} 420 -130 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 380 -100 0 0 {name=l63 lab=cb}
C {lab_pin.sym} 420 -100 0 0 {name=l64 lab=vdd}
T {dummy, equal load on both sides} 450 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MN3B W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 70 0 0 {name=l65 lab=dummy}
C {lab_pin.sym} 420 130 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 380 100 0 0 {name=l67 lab=cb}
C {lab_pin.sym} 420 100 0 0 {name=l68 lab=vss}
T {dummy, equal load on both sides} 450 50 0 0 0.2 0.2 {}
