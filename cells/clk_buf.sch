v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=in}
C {opin.sym} -400 -340 0 0 {name=p4 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vdd}
T {first stage, light load on the mux} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 -30 0 0 {name=l9 lab=n1}
C {lab_pin.sym} 340 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 380 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l12 lab=vss}
T {half of p, mobility ratio} 420 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M3 W=7 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 30 0 0 {name=l13 lab=n2}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=n1}
C {lab_pin.sym} 740 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l16 lab=vdd}
T {3.5x taper} 780 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=M4 W=3.5 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 -30 0 0 {name=l17 lab=n2}
C {lab_pin.sym} 1060 0 0 0 {name=l18 lab=n1}
C {lab_pin.sym} 1100 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1100 0 0 0 {name=l20 lab=vss}
T {half of p, mobility ratio} 1140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=M5 W=24 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 30 0 0 {name=l21 lab=n3}
C {lab_pin.sym} 1420 0 0 0 {name=l22 lab=n2}
C {lab_pin.sym} 1460 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1460 0 0 0 {name=l24 lab=vdd}
T {3.5x taper} 1500 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M6 W=12 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=n3}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=n2}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vss}
T {half of p, mobility ratio} 1860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 0 0 0 {name=M7 W=100 L=0.15 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2180 30 0 0 {name=l29 lab=out}
C {lab_pin.sym} 2140 0 0 0 {name=l30 lab=n3}
C {lab_pin.sym} 2180 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 2180 0 0 0 {name=l32 lab=vdd}
T {1 pF at ss in a third of a half period, 2.5x n for equal edges} 2220 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 0 0 0 {name=M8 W=40 L=0.15 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 -30 0 0 {name=l33 lab=out}
C {lab_pin.sym} 2500 0 0 0 {name=l34 lab=n3}
C {lab_pin.sym} 2540 30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 2540 0 0 0 {name=l36 lab=vss}
T {sets the fall edge, about 120 ps at tt} 2580 40 0 0 0.2 0.2 {}
C {capa.sym} 0 220 0 0 {name=C1 m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 190 0 0 {name=l37 lab=n3}
C {lab_pin.sym} 0 250 0 0 {name=l38 lab=vss}
T {wire load, wide gate strap} 20 260 0 0 0.2 0.2 {}
C {capa.sym} 360 220 0 0 {name=C2 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 360 190 0 0 {name=l39 lab=out}
C {lab_pin.sym} 360 250 0 0 {name=l40 lab=vss}
T {wire load, output strap} 380 260 0 0 0.2 0.2 {}
