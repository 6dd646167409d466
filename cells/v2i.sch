v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -1200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1200 -1180 0 0 {name=p2 lab=vss}
C {ipin.sym} -1200 -1160 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -1200 -1140 0 0 {name=p4 lab=pd}
C {opin.sym} -1200 -1120 0 0 {name=p5 lab=ring_supply}
C {opin.sym} -1200 -1100 0 0 {name=p6 lab=iunit}
C {sky130_fd_pr/pfet_01v8.sym} -900 -600 0 0 {name=MPDP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -880 -570 0 0 {name=l1 lab=pdb}
C {lab_pin.sym} -880 -630 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -920 -600 0 0 {name=l3 lab=pd}
C {lab_pin.sym} -880 -600 0 0 {name=l4 lab=vdd}
T {min size, static inverter} -850 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -900 -400 0 0 {name=MPDN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -880 -430 0 0 {name=l5 lab=pdb}
C {lab_pin.sym} -880 -370 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -920 -400 0 0 {name=l7 lab=pd}
C {lab_pin.sym} -880 -400 0 0 {name=l8 lab=vss}
T {min size, static inverter} -850 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -600 0 0 {name=MMIR W=2 L=1 nf=1 mult=512 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -280 -570 0 0 {name=l9 lab=pmir}
C {lab_pin.sym} -280 -630 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -320 -600 0 0 {name=l11 lab=pmir}
C {lab_pin.sym} -280 -600 0 0 {name=l12 lab=vdd}
T {512 units, L 1 for flicker and output resistance} -250 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=MRING W=2 L=1 nf=1 mult=512 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -570 0 0 {name=l13 lab=ring_supply}
C {lab_pin.sym} 320 -630 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 280 -600 0 0 {name=l15 lab=pmir}
C {lab_pin.sym} 320 -600 0 0 {name=l16 lab=vdd}
T {1:1 so the diode's noise is not multiplied} 350 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -600 0 0 {name=MUNIT W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -570 0 0 {name=l17 lab=iunit}
C {lab_pin.sym} 920 -630 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 880 -600 0 0 {name=l19 lab=pmir}
C {lab_pin.sym} 920 -600 0 0 {name=l20 lab=vdd}
T {one unit, 1/512 of the ring current} 950 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -600 0 0 {name=MOFFP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -570 0 0 {name=l21 lab=pmir}
C {lab_pin.sym} 1520 -630 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1480 -600 0 0 {name=l23 lab=pdb}
C {lab_pin.sym} 1520 -600 0 0 {name=l24 lab=vdd}
T {pd, parks the mirror off} 1550 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -300 0 0 {name=MIN W=10 L=1 nf=1 mult=32 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -280 -330 0 0 {name=l25 lab=pmir}
C {lab_pin.sym} -280 -270 0 0 {name=l26 lab=src}
C {lab_pin.sym} -320 -300 0 0 {name=l27 lab=vctrl}
C {lab_pin.sym} -280 -300 0 0 {name=l28 lab=vss}
T {lvt follower, conducts at the bottom of the window} -250 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} -280 -100 0 0 {name=RVI L=7.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} -280 -130 0 0 {name=l29 lab=src}
C {lab_pin.sym} -280 -70 0 0 {name=l30 lab=rbot}
C {lab_pin.sym} -300 -100 0 0 {name=l31 lab=vss}
T {Rvi, sets the converter gain. Width rather than mult, which the kit model ignores.} -230 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 0 {name=MEN W=4 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -280 70 0 0 {name=l32 lab=rbot}
C {lab_pin.sym} -280 130 0 0 {name=l33 lab=vss}
C {lab_pin.sym} -320 100 0 0 {name=l34 lab=pdb}
C {lab_pin.sym} -280 100 0 0 {name=l35 lab=vss}
T {pd switch, wide so Ron << Rvi} -250 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=MOFF W=4 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -330 0 0 {name=l36 lab=pmir}
C {lab_pin.sym} 420 -270 0 0 {name=l37 lab=osrc}
C {lab_pin.sym} 380 -300 0 0 {name=l38 lab=pdb}
C {lab_pin.sym} 420 -300 0 0 {name=l39 lab=vss}
T {offset current, ring runs at 0.50 V at ss} 450 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 420 -100 0 0 {name=ROFF L=10.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 420 -130 0 0 {name=l40 lab=osrc}
C {lab_pin.sym} 420 -70 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 400 -100 0 0 {name=l42 lab=vss}
T {sets the offset current, about 400 uA} 470 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=MPULL W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -330 0 0 {name=l43 lab=ring_supply}
C {lab_pin.sym} 1020 -270 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 980 -300 0 0 {name=l45 lab=pd}
C {lab_pin.sym} 1020 -300 0 0 {name=l46 lab=vss}
T {pd, discharges the ring supply} 1050 -350 0 0 0.2 0.2 {}
C {capa.sym} 1500 -300 0 0 {name=CWSUP m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 1500 -330 0 0 {name=l47 lab=ring_supply}
C {lab_pin.sym} 1500 -270 0 0 {name=l48 lab=vss}
T {wire load estimate} 1530 -350 0 0 0.2 0.2 {}
C {capa.sym} 1900 -300 0 0 {name=CWUNIT m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 -330 0 0 {name=l49 lab=iunit}
C {lab_pin.sym} 1900 -270 0 0 {name=l50 lab=vss}
T {wire load estimate, route to the pump} 1930 -350 0 0 0.2 0.2 {}
