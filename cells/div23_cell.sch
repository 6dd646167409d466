v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=p}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=modin}
C {opin.sym} -400 -300 0 0 {name=p6 lab=modout}
C {opin.sym} -400 -280 0 0 {name=p7 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1p W=1.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 0 {name=l8 lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=clk}
C {lab_pin.sym} 20 -30 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l11 lab=vdd}
T {local inverted clock, 8 clocked gates} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M1n W=0.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 -30 0 0 {name=l12 lab=clkb}
C {lab_pin.sym} 340 0 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 380 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l15 lab=vss}
T {local inverted clock, 8 clocked gates} 420 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M3p W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 30 0 0 {name=l16 lab=pb}
C {lab_pin.sym} 700 0 0 0 {name=l17 lab=p}
C {lab_pin.sym} 740 -30 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l19 lab=vdd}
T {static program bit, min size} 780 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=M3n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 -30 0 0 {name=l20 lab=pb}
C {lab_pin.sym} 1060 0 0 0 {name=l21 lab=p}
C {lab_pin.sym} 1100 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1100 0 0 0 {name=l23 lab=vss}
T {static program bit, min size} 1140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 30 0 0 {name=l24 lab=u1}
C {lab_pin.sym} 1420 0 0 0 {name=l25 lab=q}
C {lab_pin.sym} 1460 -30 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1460 0 0 0 {name=l27 lab=vdd}
T {nand pull-up, 2x n for balance} 1500 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 30 0 0 {name=l28 lab=u1}
C {lab_pin.sym} 1780 0 0 0 {name=l29 lab=modin}
C {lab_pin.sym} 1820 -30 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l31 lab=vdd}
T {nand pull-up, 2x n for balance} 1860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 0 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2180 30 0 0 {name=l32 lab=mma}
C {lab_pin.sym} 2140 0 0 0 {name=l33 lab=clk}
C {lab_pin.sym} 2180 -30 0 0 {name=l34 lab=u1}
C {lab_pin.sym} 2180 0 0 0 {name=l35 lab=vdd}
T {clock switch of the master, like M5} 2220 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 0 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 -30 0 0 {name=l36 lab=mma}
C {lab_pin.sym} 2500 0 0 0 {name=l37 lab=clkb}
C {lab_pin.sym} 2540 30 0 0 {name=l38 lab=d1}
C {lab_pin.sym} 2540 0 0 0 {name=l39 lab=vss}
T {3-stack pull-down, 2x min} 2580 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 190 0 0 {name=l40 lab=d1}
C {lab_pin.sym} -20 220 0 0 {name=l41 lab=q}
C {lab_pin.sym} 20 250 0 0 {name=l42 lab=d2}
C {lab_pin.sym} 20 220 0 0 {name=l43 lab=vss}
T {3-stack pull-down, 2x min} 60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 220 0 0 {name=M10 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 190 0 0 {name=l44 lab=d2}
C {lab_pin.sym} 340 220 0 0 {name=l45 lab=modin}
C {lab_pin.sym} 380 250 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 380 220 0 0 {name=l47 lab=vss}
T {3-stack pull-down, 2x min} 420 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 220 0 0 {name=M11p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 250 0 0 {name=l48 lab=mmb}
C {lab_pin.sym} 700 220 0 0 {name=l49 lab=mma}
C {lab_pin.sym} 740 190 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 740 220 0 0 {name=l51 lab=vdd}
T {master keeper, min n} 780 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 220 0 0 {name=M11n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 190 0 0 {name=l52 lab=mmb}
C {lab_pin.sym} 1060 220 0 0 {name=l53 lab=mma}
C {lab_pin.sym} 1100 250 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1100 220 0 0 {name=l55 lab=vss}
T {master keeper, min n} 1140 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 220 0 0 {name=M13pa W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 250 0 0 {name=l56 lab=M13_u}
C {lab_pin.sym} 1420 220 0 0 {name=l57 lab=mmb}
C {lab_pin.sym} 1460 190 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1460 220 0 0 {name=l59 lab=vdd}
T {clocked keeper, min size} 1500 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 220 0 0 {name=M13pc W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 250 0 0 {name=l60 lab=mma}
C {lab_pin.sym} 1780 220 0 0 {name=l61 lab=clkb}
C {lab_pin.sym} 1820 190 0 0 {name=l62 lab=M13_u}
C {lab_pin.sym} 1820 220 0 0 {name=l63 lab=vdd}
T {clocked keeper, min size} 1860 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 220 0 0 {name=M13nc W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2180 190 0 0 {name=l64 lab=mma}
C {lab_pin.sym} 2140 220 0 0 {name=l65 lab=clk}
C {lab_pin.sym} 2180 250 0 0 {name=l66 lab=M13_d}
C {lab_pin.sym} 2180 220 0 0 {name=l67 lab=vss}
T {clocked keeper, min size} 2220 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 220 0 0 {name=M13na W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 190 0 0 {name=l68 lab=M13_d}
C {lab_pin.sym} 2500 220 0 0 {name=l69 lab=mmb}
C {lab_pin.sym} 2540 250 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 2540 220 0 0 {name=l71 lab=vss}
T {clocked keeper, min size} 2580 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=M17pa W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 470 0 0 {name=l72 lab=M17_u}
C {lab_pin.sym} -20 440 0 0 {name=l73 lab=mmb}
C {lab_pin.sym} 20 410 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 20 440 0 0 {name=l75 lab=vdd}
T {slave input, 2x min for the stack} 60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 440 0 0 {name=M17pc W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 470 0 0 {name=l76 lab=sm}
C {lab_pin.sym} 340 440 0 0 {name=l77 lab=clkb}
C {lab_pin.sym} 380 410 0 0 {name=l78 lab=M17_u}
C {lab_pin.sym} 380 440 0 0 {name=l79 lab=vdd}
T {slave input, 2x min for the stack} 420 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 440 0 0 {name=M17nc W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 410 0 0 {name=l80 lab=sm}
C {lab_pin.sym} 700 440 0 0 {name=l81 lab=clk}
C {lab_pin.sym} 740 470 0 0 {name=l82 lab=M17_d}
C {lab_pin.sym} 740 440 0 0 {name=l83 lab=vss}
T {slave input, 2x min for the stack} 780 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 440 0 0 {name=M17na W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 410 0 0 {name=l84 lab=M17_d}
C {lab_pin.sym} 1060 440 0 0 {name=l85 lab=mmb}
C {lab_pin.sym} 1100 470 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1100 440 0 0 {name=l87 lab=vss}
T {slave input, 2x min for the stack} 1140 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 440 0 0 {name=M21p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 470 0 0 {name=l88 lab=m}
C {lab_pin.sym} 1420 440 0 0 {name=l89 lab=sm}
C {lab_pin.sym} 1460 410 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 1460 440 0 0 {name=l91 lab=vdd}
T {slave keeper, min n} 1500 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 440 0 0 {name=M21n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 410 0 0 {name=l92 lab=m}
C {lab_pin.sym} 1780 440 0 0 {name=l93 lab=sm}
C {lab_pin.sym} 1820 470 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 1820 440 0 0 {name=l95 lab=vss}
T {slave keeper, min n} 1860 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 440 0 0 {name=M23pa W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2180 470 0 0 {name=l96 lab=M23_u}
C {lab_pin.sym} 2140 440 0 0 {name=l97 lab=m}
C {lab_pin.sym} 2180 410 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 2180 440 0 0 {name=l99 lab=vdd}
T {clocked keeper, min size} 2220 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 440 0 0 {name=M23pc W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 470 0 0 {name=l100 lab=sm}
C {lab_pin.sym} 2500 440 0 0 {name=l101 lab=clk}
C {lab_pin.sym} 2540 410 0 0 {name=l102 lab=M23_u}
C {lab_pin.sym} 2540 440 0 0 {name=l103 lab=vdd}
T {clocked keeper, min size} 2580 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=M23nc W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 630 0 0 {name=l104 lab=sm}
C {lab_pin.sym} -20 660 0 0 {name=l105 lab=clkb}
C {lab_pin.sym} 20 690 0 0 {name=l106 lab=M23_d}
C {lab_pin.sym} 20 660 0 0 {name=l107 lab=vss}
T {clocked keeper, min size} 60 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 660 0 0 {name=M23na W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 630 0 0 {name=l108 lab=M23_d}
C {lab_pin.sym} 340 660 0 0 {name=l109 lab=m}
C {lab_pin.sym} 380 690 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 380 660 0 0 {name=l111 lab=vss}
T {clocked keeper, min size} 420 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 660 0 0 {name=M27p W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 690 0 0 {name=l112 lab=modout}
C {lab_pin.sym} 700 660 0 0 {name=l113 lab=sm}
C {lab_pin.sym} 740 630 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 740 660 0 0 {name=l115 lab=vdd}
T {modout to the previous cell and the extension gate} 780 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 660 0 0 {name=M27n W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 630 0 0 {name=l116 lab=modout}
C {lab_pin.sym} 1060 660 0 0 {name=l117 lab=sm}
C {lab_pin.sym} 1100 690 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 1100 660 0 0 {name=l119 lab=vss}
T {modout to the previous cell and the extension gate} 1140 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 660 0 0 {name=M29 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 690 0 0 {name=l120 lab=f1}
C {lab_pin.sym} 1420 660 0 0 {name=l121 lab=qb}
C {lab_pin.sym} 1460 630 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 1460 660 0 0 {name=l123 lab=vdd}
T {pull-up branch, like M5} 1500 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 660 0 0 {name=M30 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 690 0 0 {name=l124 lab=f2}
C {lab_pin.sym} 1780 660 0 0 {name=l125 lab=sm}
C {lab_pin.sym} 1820 630 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 1820 660 0 0 {name=l127 lab=vdd}
T {2-stack pull-up, 1.5x M29} 1860 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 660 0 0 {name=M31 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2180 690 0 0 {name=l128 lab=f1}
C {lab_pin.sym} 2140 660 0 0 {name=l129 lab=pb}
C {lab_pin.sym} 2180 630 0 0 {name=l130 lab=f2}
C {lab_pin.sym} 2180 660 0 0 {name=l131 lab=vdd}
T {2-stack pull-up, 1.5x M29} 2220 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 660 0 0 {name=M32 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 690 0 0 {name=l132 lab=mqa}
C {lab_pin.sym} 2500 660 0 0 {name=l133 lab=clk}
C {lab_pin.sym} 2540 630 0 0 {name=l134 lab=f1}
C {lab_pin.sym} 2540 660 0 0 {name=l135 lab=vdd}
T {clock switch of the master} 2580 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=M33 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 850 0 0 {name=l136 lab=mqa}
C {lab_pin.sym} -20 880 0 0 {name=l137 lab=clkb}
C {lab_pin.sym} 20 910 0 0 {name=l138 lab=e1}
C {lab_pin.sym} 20 880 0 0 {name=l139 lab=vss}
T {3-stack pull-down, 2x min} 60 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 880 0 0 {name=M34 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 850 0 0 {name=l140 lab=e1}
C {lab_pin.sym} 340 880 0 0 {name=l141 lab=qb}
C {lab_pin.sym} 380 910 0 0 {name=l142 lab=e2}
C {lab_pin.sym} 380 880 0 0 {name=l143 lab=vss}
T {3-stack pull-down, 2x min} 420 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 880 0 0 {name=M35 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 850 0 0 {name=l144 lab=e2}
C {lab_pin.sym} 700 880 0 0 {name=l145 lab=sm}
C {lab_pin.sym} 740 910 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 740 880 0 0 {name=l147 lab=vss}
T {parallel pair of the stack, 2x min} 780 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 880 0 0 {name=M36 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 850 0 0 {name=l148 lab=e2}
C {lab_pin.sym} 1060 880 0 0 {name=l149 lab=pb}
C {lab_pin.sym} 1100 910 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 1100 880 0 0 {name=l151 lab=vss}
T {parallel pair of the stack, 2x min} 1140 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 880 0 0 {name=M37p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 910 0 0 {name=l152 lab=mqb}
C {lab_pin.sym} 1420 880 0 0 {name=l153 lab=mqa}
C {lab_pin.sym} 1460 850 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 1460 880 0 0 {name=l155 lab=vdd}
T {master keeper, min n} 1500 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 880 0 0 {name=M37n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 850 0 0 {name=l156 lab=mqb}
C {lab_pin.sym} 1780 880 0 0 {name=l157 lab=mqa}
C {lab_pin.sym} 1820 910 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 1820 880 0 0 {name=l159 lab=vss}
T {master keeper, min n} 1860 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 880 0 0 {name=M39pa W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2180 910 0 0 {name=l160 lab=M39_u}
C {lab_pin.sym} 2140 880 0 0 {name=l161 lab=mqb}
C {lab_pin.sym} 2180 850 0 0 {name=l162 lab=vdd}
C {lab_pin.sym} 2180 880 0 0 {name=l163 lab=vdd}
T {clocked keeper, min size} 2220 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 880 0 0 {name=M39pc W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 910 0 0 {name=l164 lab=mqa}
C {lab_pin.sym} 2500 880 0 0 {name=l165 lab=clkb}
C {lab_pin.sym} 2540 850 0 0 {name=l166 lab=M39_u}
C {lab_pin.sym} 2540 880 0 0 {name=l167 lab=vdd}
T {clocked keeper, min size} 2580 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=M39nc W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1070 0 0 {name=l168 lab=mqa}
C {lab_pin.sym} -20 1100 0 0 {name=l169 lab=clk}
C {lab_pin.sym} 20 1130 0 0 {name=l170 lab=M39_d}
C {lab_pin.sym} 20 1100 0 0 {name=l171 lab=vss}
T {clocked keeper, min size} 60 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1100 0 0 {name=M39na W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 1070 0 0 {name=l172 lab=M39_d}
C {lab_pin.sym} 340 1100 0 0 {name=l173 lab=mqb}
C {lab_pin.sym} 380 1130 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 380 1100 0 0 {name=l175 lab=vss}
T {clocked keeper, min size} 420 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1100 0 0 {name=M43pa W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 1130 0 0 {name=l176 lab=M43_u}
C {lab_pin.sym} 700 1100 0 0 {name=l177 lab=mqb}
C {lab_pin.sym} 740 1070 0 0 {name=l178 lab=vdd}
C {lab_pin.sym} 740 1100 0 0 {name=l179 lab=vdd}
T {slave input, 2x min for the stack} 780 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1100 0 0 {name=M43pc W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 1130 0 0 {name=l180 lab=qb}
C {lab_pin.sym} 1060 1100 0 0 {name=l181 lab=clkb}
C {lab_pin.sym} 1100 1070 0 0 {name=l182 lab=M43_u}
C {lab_pin.sym} 1100 1100 0 0 {name=l183 lab=vdd}
T {slave input, 2x min for the stack} 1140 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1100 0 0 {name=M43nc W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 1070 0 0 {name=l184 lab=qb}
C {lab_pin.sym} 1420 1100 0 0 {name=l185 lab=clk}
C {lab_pin.sym} 1460 1130 0 0 {name=l186 lab=M43_d}
C {lab_pin.sym} 1460 1100 0 0 {name=l187 lab=vss}
T {slave input, 2x min for the stack} 1500 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1100 0 0 {name=M43na W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1070 0 0 {name=l188 lab=M43_d}
C {lab_pin.sym} 1780 1100 0 0 {name=l189 lab=mqb}
C {lab_pin.sym} 1820 1130 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 1820 1100 0 0 {name=l191 lab=vss}
T {slave input, 2x min for the stack} 1860 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 1100 0 0 {name=M47p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2180 1130 0 0 {name=l192 lab=q}
C {lab_pin.sym} 2140 1100 0 0 {name=l193 lab=qb}
C {lab_pin.sym} 2180 1070 0 0 {name=l194 lab=vdd}
C {lab_pin.sym} 2180 1100 0 0 {name=l195 lab=vdd}
T {slave keeper, min n} 2220 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1100 0 0 {name=M47n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 1070 0 0 {name=l196 lab=q}
C {lab_pin.sym} 2500 1100 0 0 {name=l197 lab=qb}
C {lab_pin.sym} 2540 1130 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 2540 1100 0 0 {name=l199 lab=vss}
T {slave keeper, min n} 2580 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=M49pa W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1350 0 0 {name=l200 lab=M49_u}
C {lab_pin.sym} -20 1320 0 0 {name=l201 lab=q}
C {lab_pin.sym} 20 1290 0 0 {name=l202 lab=vdd}
C {lab_pin.sym} 20 1320 0 0 {name=l203 lab=vdd}
T {clocked keeper, min size} 60 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1320 0 0 {name=M49pc W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 1350 0 0 {name=l204 lab=qb}
C {lab_pin.sym} 340 1320 0 0 {name=l205 lab=clk}
C {lab_pin.sym} 380 1290 0 0 {name=l206 lab=M49_u}
C {lab_pin.sym} 380 1320 0 0 {name=l207 lab=vdd}
T {clocked keeper, min size} 420 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1320 0 0 {name=M49nc W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 1290 0 0 {name=l208 lab=qb}
C {lab_pin.sym} 700 1320 0 0 {name=l209 lab=clkb}
C {lab_pin.sym} 740 1350 0 0 {name=l210 lab=M49_d}
C {lab_pin.sym} 740 1320 0 0 {name=l211 lab=vss}
T {clocked keeper, min size} 780 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1320 0 0 {name=M49na W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 1290 0 0 {name=l212 lab=M49_d}
C {lab_pin.sym} 1060 1320 0 0 {name=l213 lab=q}
C {lab_pin.sym} 1100 1350 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 1100 1320 0 0 {name=l215 lab=vss}
T {clocked keeper, min size} 1140 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1320 0 0 {name=M53p W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 1350 0 0 {name=l216 lab=out}
C {lab_pin.sym} 1420 1320 0 0 {name=l217 lab=qb}
C {lab_pin.sym} 1460 1290 0 0 {name=l218 lab=vdd}
C {lab_pin.sym} 1460 1320 0 0 {name=l219 lab=vdd}
T {drives the next cell clock, about 10 fF} 1500 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1320 0 0 {name=M53n W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1290 0 0 {name=l220 lab=out}
C {lab_pin.sym} 1780 1320 0 0 {name=l221 lab=qb}
C {lab_pin.sym} 1820 1350 0 0 {name=l222 lab=vss}
C {lab_pin.sym} 1820 1320 0 0 {name=l223 lab=vss}
T {drives the next cell clock, about 10 fF} 1860 1360 0 0 0.2 0.2 {}
C {capa.sym} 2160 1320 0 0 {name=C1 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 2160 1290 0 0 {name=l224 lab=clk}
C {lab_pin.sym} 2160 1350 0 0 {name=l225 lab=vss}
T {wire load, clock to 9 gates} 2180 1360 0 0 0.2 0.2 {}
C {capa.sym} 2520 1320 0 0 {name=C2 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 2520 1290 0 0 {name=l226 lab=clkb}
C {lab_pin.sym} 2520 1350 0 0 {name=l227 lab=vss}
T {wire load, inverted clock to 8 gates} 2540 1360 0 0 0.2 0.2 {}
