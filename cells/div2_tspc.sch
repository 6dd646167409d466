v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=clk}
C {opin.sym} -400 -340 0 0 {name=p4 lab=q}
C {opin.sym} -400 -320 0 0 {name=p5 lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=x}
C {lab_pin.sym} 20 -30 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l9 lab=vdd}
T {series pull-up, 1.5 um so stage 1 settles in the low phase} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=M2 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 30 0 0 {name=l10 lab=a}
C {lab_pin.sym} 340 0 0 0 {name=l11 lab=clk}
C {lab_pin.sym} 380 -30 0 0 {name=l12 lab=n1}
C {lab_pin.sym} 380 0 0 0 {name=l13 lab=vdd}
T {clock gate of stage 1, same as M1} 420 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M3 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 -30 0 0 {name=l14 lab=a}
C {lab_pin.sym} 700 0 0 0 {name=l15 lab=x}
C {lab_pin.sym} 740 30 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l17 lab=vss}
T {single pull-down, small to keep x load low} 780 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=M4 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 30 0 0 {name=l18 lab=b}
C {lab_pin.sym} 1060 0 0 0 {name=l19 lab=clk}
C {lab_pin.sym} 1100 -30 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 1100 0 0 0 {name=l21 lab=vdd}
T {precharge of b, one low phase} 1140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=M5 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 -30 0 0 {name=l22 lab=b}
C {lab_pin.sym} 1420 0 0 0 {name=l23 lab=a}
C {lab_pin.sym} 1460 30 0 0 {name=l24 lab=m5}
C {lab_pin.sym} 1460 0 0 0 {name=l25 lab=vss}
T {2-stack evaluate, 1.2 um for the 200 ps high phase at ff} 1500 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M6 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -30 0 0 {name=l26 lab=m5}
C {lab_pin.sym} 1780 0 0 0 {name=l27 lab=clk}
C {lab_pin.sym} 1820 30 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l29 lab=vss}
T {clocked foot, same as M5} 1860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 0 0 0 {name=M7 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2180 30 0 0 {name=l30 lab=x}
C {lab_pin.sym} 2140 0 0 0 {name=l31 lab=b}
C {lab_pin.sym} 2180 -30 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 2180 0 0 0 {name=l33 lab=vdd}
T {pull-up of x, drives feedback and output inverter} 2220 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 0 0 0 {name=M8 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 -30 0 0 {name=l34 lab=x}
C {lab_pin.sym} 2500 0 0 0 {name=l35 lab=clk}
C {lab_pin.sym} 2540 30 0 0 {name=l36 lab=m8}
C {lab_pin.sym} 2540 0 0 0 {name=l37 lab=vss}
T {2-stack pull-down of x, same as M5} 2580 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M9 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 190 0 0 {name=l38 lab=m8}
C {lab_pin.sym} -20 220 0 0 {name=l39 lab=b}
C {lab_pin.sym} 20 250 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 20 220 0 0 {name=l41 lab=vss}
T {2-stack pull-down of x, same as M5} 60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 220 0 0 {name=M10p W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 250 0 0 {name=l42 lab=qb}
C {lab_pin.sym} 340 220 0 0 {name=l43 lab=x}
C {lab_pin.sym} 380 190 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 380 220 0 0 {name=l45 lab=vdd}
T {small inverter, light load on dynamic x} 420 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 220 0 0 {name=M10n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 190 0 0 {name=l46 lab=qb}
C {lab_pin.sym} 700 220 0 0 {name=l47 lab=x}
C {lab_pin.sym} 740 250 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 740 220 0 0 {name=l49 lab=vss}
T {small inverter, light load on dynamic x} 780 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 220 0 0 {name=M12p W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 250 0 0 {name=l50 lab=q}
C {lab_pin.sym} 1060 220 0 0 {name=l51 lab=qb}
C {lab_pin.sym} 1100 190 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 1100 220 0 0 {name=l53 lab=vdd}
T {drives the first 2/3 cell clock, about 10 fF} 1140 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 220 0 0 {name=M12n W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 190 0 0 {name=l54 lab=q}
C {lab_pin.sym} 1420 220 0 0 {name=l55 lab=qb}
C {lab_pin.sym} 1460 250 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 1460 220 0 0 {name=l57 lab=vss}
T {drives the first 2/3 cell clock, about 10 fF} 1500 260 0 0 0.2 0.2 {}
C {capa.sym} 1800 220 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 190 0 0 {name=l58 lab=clk}
C {lab_pin.sym} 1800 250 0 0 {name=l59 lab=vss}
T {wire load, clock to four gates} 1820 260 0 0 0.2 0.2 {}
C {capa.sym} 2160 220 0 0 {name=C2 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 2160 190 0 0 {name=l60 lab=q}
C {lab_pin.sym} 2160 250 0 0 {name=l61 lab=vss}
T {wire load, q to next cell} 2180 260 0 0 0.2 0.2 {}
