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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -600 0 0 {name=MMIR W=2 L=1 nf=1 mult=512 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -280 -570 0 0 {name=l9 lab=pmir}
C {lab_pin.sym} -280 -630 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -320 -600 0 0 {name=l11 lab=pmir}
C {lab_pin.sym} -280 -600 0 0 {name=l12 lab=vdd}
T {512 units, L 1 for flicker and output resistance. lvt, because a standard diode takes 1.23 V at ss, 1.71 V, -40 C and leaves the follower in triode at the window top} -250 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -600 0 0 {name=MRING W=2 L=1 nf=1 mult=2048 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -570 0 0 {name=l13 lab=ring_supply}
C {lab_pin.sym} 320 -630 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 280 -600 0 0 {name=l15 lab=pmir}
C {lab_pin.sym} 320 -600 0 0 {name=l16 lab=vdd}
T {4:1, the ring's share of the diode's noise stays that of 1:1} 350 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -600 0 0 {name=MUNIT W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -570 0 0 {name=l17 lab=iunit}
C {lab_pin.sym} 920 -630 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 880 -600 0 0 {name=l19 lab=pmir}
C {lab_pin.sym} 920 -600 0 0 {name=l20 lab=vdd}
T {one unit, 1/2048 of the ring current} 950 -650 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/res_high_po_0p35.sym} -280 -100 0 0 {name=RVI1 L=7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -280 -130 0 0 {name=lrvia1 lab=src}
C {lab_pin.sym} -280 -70 0 0 {name=lrvib1 lab=rbot}
C {lab_pin.sym} -300 -100 0 0 {name=lrvic1 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -400 -100 0 0 {name=RVI2 L=7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -400 -130 0 0 {name=lrvia2 lab=src}
C {lab_pin.sym} -400 -70 0 0 {name=lrvib2 lab=rbot}
C {lab_pin.sym} -420 -100 0 0 {name=lrvic2 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -520 -100 0 0 {name=RVI3 L=7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -520 -130 0 0 {name=lrvia3 lab=src}
C {lab_pin.sym} -520 -70 0 0 {name=lrvib3 lab=rbot}
C {lab_pin.sym} -540 -100 0 0 {name=lrvic3 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -640 -100 0 0 {name=RVI4 L=7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -640 -130 0 0 {name=lrvia4 lab=src}
C {lab_pin.sym} -640 -70 0 0 {name=lrvib4 lab=rbot}
C {lab_pin.sym} -660 -100 0 0 {name=lrvic4 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -760 -100 0 0 {name=RVI5 L=7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -760 -130 0 0 {name=lrvia5 lab=src}
C {lab_pin.sym} -760 -70 0 0 {name=lrvib5 lab=rbot}
C {lab_pin.sym} -780 -100 0 0 {name=lrvic5 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -880 -100 0 0 {name=RVI6 L=7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -880 -130 0 0 {name=lrvia6 lab=src}
C {lab_pin.sym} -880 -70 0 0 {name=lrvib6 lab=rbot}
C {lab_pin.sym} -900 -100 0 0 {name=lrvic6 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -1000 -100 0 0 {name=RVI7 L=7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -1000 -130 0 0 {name=lrvia7 lab=src}
C {lab_pin.sym} -1000 -70 0 0 {name=lrvib7 lab=rbot}
C {lab_pin.sym} -1020 -100 0 0 {name=lrvic7 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -1120 -100 0 0 {name=RVI8 L=7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -1120 -130 0 0 {name=lrvia8 lab=src}
C {lab_pin.sym} -1120 -70 0 0 {name=lrvib8 lab=rbot}
C {lab_pin.sym} -1140 -100 0 0 {name=lrvic8 lab=vss}
T {Rvi, eight strips in parallel, sets the converter gain. Repeated because the kit model ignores mult.} -230 -150 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/res_high_po_0p35.sym} 420 100 0 0 {name=ROFF1 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 420 70 0 0 {name=lroffa1 lab=osrc}
C {lab_pin.sym} 420 130 0 0 {name=lroffb1 lab=vss}
C {lab_pin.sym} 400 100 0 0 {name=lroffc1 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 540 100 0 0 {name=ROFF2 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 540 70 0 0 {name=lroffa2 lab=osrc}
C {lab_pin.sym} 540 130 0 0 {name=lroffb2 lab=vss}
C {lab_pin.sym} 520 100 0 0 {name=lroffc2 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 660 100 0 0 {name=ROFF3 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 660 70 0 0 {name=lroffa3 lab=osrc}
C {lab_pin.sym} 660 130 0 0 {name=lroffb3 lab=vss}
C {lab_pin.sym} 640 100 0 0 {name=lroffc3 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 100 0 0 {name=ROFF4 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 780 70 0 0 {name=lroffa4 lab=osrc}
C {lab_pin.sym} 780 130 0 0 {name=lroffb4 lab=vss}
C {lab_pin.sym} 760 100 0 0 {name=lroffc4 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 100 0 0 {name=ROFF5 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 70 0 0 {name=lroffa5 lab=osrc}
C {lab_pin.sym} 900 130 0 0 {name=lroffb5 lab=vss}
C {lab_pin.sym} 880 100 0 0 {name=lroffc5 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1020 100 0 0 {name=ROFF6 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 70 0 0 {name=lroffa6 lab=osrc}
C {lab_pin.sym} 1020 130 0 0 {name=lroffb6 lab=vss}
C {lab_pin.sym} 1000 100 0 0 {name=lroffc6 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1140 100 0 0 {name=ROFF7 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1140 70 0 0 {name=lroffa7 lab=osrc}
C {lab_pin.sym} 1140 130 0 0 {name=lroffb7 lab=vss}
C {lab_pin.sym} 1120 100 0 0 {name=lroffc7 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1260 100 0 0 {name=ROFF8 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 70 0 0 {name=lroffa8 lab=osrc}
C {lab_pin.sym} 1260 130 0 0 {name=lroffb8 lab=vss}
C {lab_pin.sym} 1240 100 0 0 {name=lroffc8 lab=vss}
T {eight strips, set the offset current, about 400 uA} 470 50 0 0 0.2 0.2 {}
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
