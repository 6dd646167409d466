v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -1200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1200 -1180 0 0 {name=p2 lab=vss}
C {iopin.sym} -1200 -1160 0 0 {name=p3 lab=ring_supply}
C {ipin.sym} -1200 -1140 0 0 {name=p4 lab=inp}
C {ipin.sym} -1200 -1120 0 0 {name=p5 lab=inn}
C {opin.sym} -1200 -1100 0 0 {name=p6 lab=outp}
C {opin.sym} -1200 -1080 0 0 {name=p7 lab=outn}
C {ipin.sym} -1200 -1060 0 0 {name=p8 lab=row3}
C {ipin.sym} -1200 -1040 0 0 {name=p9 lab=row2}
C {ipin.sym} -1200 -1020 0 0 {name=p10 lab=row1}
C {ipin.sym} -1200 -1000 0 0 {name=p11 lab=row0}
C {ipin.sym} -1200 -980 0 0 {name=p12 lab=col3}
C {ipin.sym} -1200 -960 0 0 {name=p13 lab=col2}
C {ipin.sym} -1200 -940 0 0 {name=p14 lab=col1}
C {ipin.sym} -1200 -920 0 0 {name=p15 lab=col0}
C {sky130_fd_pr/pfet_01v8.sym} -800 -800 0 0 {name=MPP W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -780 -770 0 0 {name=l1 lab=outp}
C {lab_pin.sym} -780 -830 0 0 {name=l2 lab=ring_supply}
C {lab_pin.sym} -820 -800 0 0 {name=l3 lab=inp}
C {lab_pin.sym} -780 -800 0 0 {name=l4 lab=ring_supply}
T {delay inverter, 2x wn for equal edges} -750 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 -600 0 0 {name=MNP W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -780 -630 0 0 {name=l5 lab=outp}
C {lab_pin.sym} -780 -570 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -820 -600 0 0 {name=l7 lab=inp}
C {lab_pin.sym} -780 -600 0 0 {name=l8 lab=vss}
T {delay inverter, min L for speed at ss band 0} -750 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -800 0 0 {name=MPN W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -280 -770 0 0 {name=l9 lab=outn}
C {lab_pin.sym} -280 -830 0 0 {name=l10 lab=ring_supply}
C {lab_pin.sym} -320 -800 0 0 {name=l11 lab=inn}
C {lab_pin.sym} -280 -800 0 0 {name=l12 lab=ring_supply}
T {delay inverter, 2x wn for equal edges} -250 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -600 0 0 {name=MNN W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -280 -630 0 0 {name=l13 lab=outn}
C {lab_pin.sym} -280 -570 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -320 -600 0 0 {name=l15 lab=inn}
C {lab_pin.sym} -280 -600 0 0 {name=l16 lab=vss}
T {delay inverter, min L for speed at ss band 0} -250 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -800 0 0 {name=MPKP W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -770 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 220 -830 0 0 {name=l18 lab=ring_supply}
C {lab_pin.sym} 180 -800 0 0 {name=l19 lab=outn}
C {lab_pin.sym} 220 -800 0 0 {name=l20 lab=ring_supply}
T {keeper, 0.375x the delay inverter} 250 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -600 0 0 {name=MNKP W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -630 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 220 -570 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 180 -600 0 0 {name=l23 lab=outn}
C {lab_pin.sym} 220 -600 0 0 {name=l24 lab=vss}
T {keeper, 0.375x the delay inverter} 250 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -800 0 0 {name=MPKN W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -770 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 720 -830 0 0 {name=l26 lab=ring_supply}
C {lab_pin.sym} 680 -800 0 0 {name=l27 lab=outp}
C {lab_pin.sym} 720 -800 0 0 {name=l28 lab=ring_supply}
T {keeper, 0.375x the delay inverter} 750 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -600 0 0 {name=MNKN W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -630 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 720 -570 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 680 -600 0 0 {name=l31 lab=outp}
C {lab_pin.sym} 720 -600 0 0 {name=l32 lab=vss}
T {keeper, 0.375x the delay inverter} 750 -650 0 0 0.2 0.2 {}
C {capa.sym} 1200 -700 0 0 {name=CWOUTP m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 -730 0 0 {name=l33 lab=outp}
C {lab_pin.sym} 1200 -670 0 0 {name=l34 lab=vss}
T {wire load estimate, output across the bank} 1230 -750 0 0 0.2 0.2 {}
C {capa.sym} 1700 -700 0 0 {name=CWOUTN m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 1700 -730 0 0 {name=l35 lab=outn}
C {lab_pin.sym} 1700 -670 0 0 {name=l36 lab=vss}
T {wire load estimate, output across the bank} 1730 -750 0 0 0.2 0.2 {}
C {capa.sym} 2200 -700 0 0 {name=CWSUP m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 2200 -730 0 0 {name=l37 lab=ring_supply}
C {lab_pin.sym} 2200 -670 0 0 {name=l38 lab=vss}
T {wire load estimate, supply strap} 2230 -750 0 0 0.2 0.2 {}
C {capa.sym} 2700 -700 0 0 {name=CWROW3 m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 2700 -730 0 0 {name=l39 lab=row3}
C {lab_pin.sym} 2700 -670 0 0 {name=l40 lab=vss}
T {wire load estimate} 2730 -750 0 0 0.2 0.2 {}
C {capa.sym} 2950 -700 0 0 {name=CWROW2 m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 2950 -730 0 0 {name=l41 lab=row2}
C {lab_pin.sym} 2950 -670 0 0 {name=l42 lab=vss}
T {wire load estimate} 2980 -750 0 0 0.2 0.2 {}
C {capa.sym} 3200 -700 0 0 {name=CWROW1 m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 3200 -730 0 0 {name=l43 lab=row1}
C {lab_pin.sym} 3200 -670 0 0 {name=l44 lab=vss}
T {wire load estimate} 3230 -750 0 0 0.2 0.2 {}
C {capa.sym} 3450 -700 0 0 {name=CWROW0 m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 3450 -730 0 0 {name=l45 lab=row0}
C {lab_pin.sym} 3450 -670 0 0 {name=l46 lab=vss}
T {wire load estimate} 3480 -750 0 0 0.2 0.2 {}
C {capa.sym} 3700 -700 0 0 {name=CWCOL3 m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 3700 -730 0 0 {name=l47 lab=col3}
C {lab_pin.sym} 3700 -670 0 0 {name=l48 lab=vss}
T {wire load estimate} 3730 -750 0 0 0.2 0.2 {}
C {capa.sym} 3950 -700 0 0 {name=CWCOL2 m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 3950 -730 0 0 {name=l49 lab=col2}
C {lab_pin.sym} 3950 -670 0 0 {name=l50 lab=vss}
T {wire load estimate} 3980 -750 0 0 0.2 0.2 {}
C {capa.sym} 4200 -700 0 0 {name=CWCOL1 m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 4200 -730 0 0 {name=l51 lab=col1}
C {lab_pin.sym} 4200 -670 0 0 {name=l52 lab=vss}
T {wire load estimate} 4230 -750 0 0 0.2 0.2 {}
C {capa.sym} 4450 -700 0 0 {name=CWCOL0 m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 4450 -730 0 0 {name=l53 lab=col0}
C {lab_pin.sym} 4450 -670 0 0 {name=l54 lab=vss}
T {wire load estimate} 4480 -750 0 0 0.2 0.2 {}
C {sky130_stdcells/a21o_1.sym} -800 -200 0 0 {name=xsel0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -880 -240 0 0 {name=l55 lab=row1}
C {lab_pin.sym} -880 -200 0 0 {name=l56 lab=col1}
C {lab_pin.sym} -880 -160 0 0 {name=l57 lab=row2}
C {lab_pin.sym} -720 -200 0 0 {name=l58 lab=sel0}
T {unit k=5, row 1 col 1} -750 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -650 -50 0 0 {name=XCP0 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} -650 -80 0 0 {name=l59 lab=outp}
C {lab_pin.sym} -650 -20 0 0 {name=l60 lab=botp0}
T {band unit, C0 about 6 units} -600 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -50 0 0 {name=XCN0 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 -80 0 0 {name=l61 lab=outn}
C {lab_pin.sym} -400 -20 0 0 {name=l62 lab=botn0}
T {band unit, C0 about 6 units} -350 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -670 100 0 0 {name=MSP0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -650 70 0 0 {name=l63 lab=botp0}
C {lab_pin.sym} -650 130 0 0 {name=l64 lab=vss}
C {lab_pin.sym} -690 100 0 0 {name=l65 lab=sel0}
C {lab_pin.sym} -650 100 0 0 {name=l66 lab=vss}
T {ron x cu about 10 ps} -620 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -420 100 0 0 {name=MSN0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -400 70 0 0 {name=l67 lab=botn0}
C {lab_pin.sym} -400 130 0 0 {name=l68 lab=vss}
C {lab_pin.sym} -440 100 0 0 {name=l69 lab=sel0}
C {lab_pin.sym} -400 100 0 0 {name=l70 lab=vss}
T {ron x cu about 10 ps} -370 50 0 0 0.2 0.2 {}
C {sky130_stdcells/a21o_1.sym} -100 -200 0 0 {name=xsel1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -180 -240 0 0 {name=l71 lab=row2}
C {lab_pin.sym} -180 -200 0 0 {name=l72 lab=col2}
C {lab_pin.sym} -180 -160 0 0 {name=l73 lab=row3}
C {lab_pin.sym} -20 -200 0 0 {name=l74 lab=sel1}
T {unit k=10, row 2 col 2} -50 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 50 -50 0 0 {name=XCP1 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 50 -80 0 0 {name=l75 lab=outp}
C {lab_pin.sym} 50 -20 0 0 {name=l76 lab=botp1}
T {band unit, C0 about 6 units} 100 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -50 0 0 {name=XCN1 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -80 0 0 {name=l77 lab=outn}
C {lab_pin.sym} 300 -20 0 0 {name=l78 lab=botn1}
T {band unit, C0 about 6 units} 350 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 30 100 0 0 {name=MSP1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 50 70 0 0 {name=l79 lab=botp1}
C {lab_pin.sym} 50 130 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 10 100 0 0 {name=l81 lab=sel1}
C {lab_pin.sym} 50 100 0 0 {name=l82 lab=vss}
T {ron x cu about 10 ps} 80 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 100 0 0 {name=MSN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 70 0 0 {name=l83 lab=botn1}
C {lab_pin.sym} 300 130 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 260 100 0 0 {name=l85 lab=sel1}
C {lab_pin.sym} 300 100 0 0 {name=l86 lab=vss}
T {ron x cu about 10 ps} 330 50 0 0 0.2 0.2 {}
C {sky130_stdcells/a21o_1.sym} 600 -200 0 0 {name=xsel2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 520 -240 0 0 {name=l87 lab=row1}
C {lab_pin.sym} 520 -200 0 0 {name=l88 lab=col2}
C {lab_pin.sym} 520 -160 0 0 {name=l89 lab=row2}
C {lab_pin.sym} 680 -200 0 0 {name=l90 lab=sel2}
T {unit k=6, row 1 col 2} 650 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 -50 0 0 {name=XCP2 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 750 -80 0 0 {name=l91 lab=outp}
C {lab_pin.sym} 750 -20 0 0 {name=l92 lab=botp2}
T {band unit, C0 about 6 units} 800 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -50 0 0 {name=XCN2 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -80 0 0 {name=l93 lab=outn}
C {lab_pin.sym} 1000 -20 0 0 {name=l94 lab=botn2}
T {band unit, C0 about 6 units} 1050 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 730 100 0 0 {name=MSP2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 750 70 0 0 {name=l95 lab=botp2}
C {lab_pin.sym} 750 130 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 710 100 0 0 {name=l97 lab=sel2}
C {lab_pin.sym} 750 100 0 0 {name=l98 lab=vss}
T {ron x cu about 10 ps} 780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 100 0 0 {name=MSN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 70 0 0 {name=l99 lab=botn2}
C {lab_pin.sym} 1000 130 0 0 {name=l100 lab=vss}
C {lab_pin.sym} 960 100 0 0 {name=l101 lab=sel2}
C {lab_pin.sym} 1000 100 0 0 {name=l102 lab=vss}
T {ron x cu about 10 ps} 1030 50 0 0 0.2 0.2 {}
C {sky130_stdcells/a21o_1.sym} 1300 -200 0 0 {name=xsel3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1220 -240 0 0 {name=l103 lab=row1}
C {lab_pin.sym} 1220 -200 0 0 {name=l104 lab=col0}
C {lab_pin.sym} 1220 -160 0 0 {name=l105 lab=row2}
C {lab_pin.sym} 1380 -200 0 0 {name=l106 lab=sel3}
T {unit k=4, row 1 col 0} 1350 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 -50 0 0 {name=XCP3 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1450 -80 0 0 {name=l107 lab=outp}
C {lab_pin.sym} 1450 -20 0 0 {name=l108 lab=botp3}
T {band unit, C0 about 6 units} 1500 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -50 0 0 {name=XCN3 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 -80 0 0 {name=l109 lab=outn}
C {lab_pin.sym} 1700 -20 0 0 {name=l110 lab=botn3}
T {band unit, C0 about 6 units} 1750 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1430 100 0 0 {name=MSP3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1450 70 0 0 {name=l111 lab=botp3}
C {lab_pin.sym} 1450 130 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 1410 100 0 0 {name=l113 lab=sel3}
C {lab_pin.sym} 1450 100 0 0 {name=l114 lab=vss}
T {ron x cu about 10 ps} 1480 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 100 0 0 {name=MSN3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 70 0 0 {name=l115 lab=botn3}
C {lab_pin.sym} 1700 130 0 0 {name=l116 lab=vss}
C {lab_pin.sym} 1660 100 0 0 {name=l117 lab=sel3}
C {lab_pin.sym} 1700 100 0 0 {name=l118 lab=vss}
T {ron x cu about 10 ps} 1730 50 0 0 0.2 0.2 {}
C {sky130_stdcells/a21o_1.sym} 2000 -200 0 0 {name=xsel4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1920 -240 0 0 {name=l119 lab=row2}
C {lab_pin.sym} 1920 -200 0 0 {name=l120 lab=col1}
C {lab_pin.sym} 1920 -160 0 0 {name=l121 lab=row3}
C {lab_pin.sym} 2080 -200 0 0 {name=l122 lab=sel4}
T {unit k=9, row 2 col 1} 2050 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2150 -50 0 0 {name=XCP4 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 2150 -80 0 0 {name=l123 lab=outp}
C {lab_pin.sym} 2150 -20 0 0 {name=l124 lab=botp4}
T {band unit, C0 about 6 units} 2200 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -50 0 0 {name=XCN4 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -80 0 0 {name=l125 lab=outn}
C {lab_pin.sym} 2400 -20 0 0 {name=l126 lab=botn4}
T {band unit, C0 about 6 units} 2450 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2130 100 0 0 {name=MSP4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2150 70 0 0 {name=l127 lab=botp4}
C {lab_pin.sym} 2150 130 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 2110 100 0 0 {name=l129 lab=sel4}
C {lab_pin.sym} 2150 100 0 0 {name=l130 lab=vss}
T {ron x cu about 10 ps} 2180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 100 0 0 {name=MSN4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2400 70 0 0 {name=l131 lab=botn4}
C {lab_pin.sym} 2400 130 0 0 {name=l132 lab=vss}
C {lab_pin.sym} 2360 100 0 0 {name=l133 lab=sel4}
C {lab_pin.sym} 2400 100 0 0 {name=l134 lab=vss}
T {ron x cu about 10 ps} 2430 50 0 0 0.2 0.2 {}
C {sky130_stdcells/a21o_1.sym} 2700 -200 0 0 {name=xsel5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2620 -240 0 0 {name=l135 lab=row0}
C {lab_pin.sym} 2620 -200 0 0 {name=l136 lab=col1}
C {lab_pin.sym} 2620 -160 0 0 {name=l137 lab=row1}
C {lab_pin.sym} 2780 -200 0 0 {name=l138 lab=sel5}
T {unit k=1, row 0 col 1} 2750 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2850 -50 0 0 {name=XCP5 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 2850 -80 0 0 {name=l139 lab=outp}
C {lab_pin.sym} 2850 -20 0 0 {name=l140 lab=botp5}
T {band unit, C0 about 6 units} 2900 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 -50 0 0 {name=XCN5 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 3100 -80 0 0 {name=l141 lab=outn}
C {lab_pin.sym} 3100 -20 0 0 {name=l142 lab=botn5}
T {band unit, C0 about 6 units} 3150 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2830 100 0 0 {name=MSP5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2850 70 0 0 {name=l143 lab=botp5}
C {lab_pin.sym} 2850 130 0 0 {name=l144 lab=vss}
C {lab_pin.sym} 2810 100 0 0 {name=l145 lab=sel5}
C {lab_pin.sym} 2850 100 0 0 {name=l146 lab=vss}
T {ron x cu about 10 ps} 2880 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3080 100 0 0 {name=MSN5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3100 70 0 0 {name=l147 lab=botn5}
C {lab_pin.sym} 3100 130 0 0 {name=l148 lab=vss}
C {lab_pin.sym} 3060 100 0 0 {name=l149 lab=sel5}
C {lab_pin.sym} 3100 100 0 0 {name=l150 lab=vss}
T {ron x cu about 10 ps} 3130 50 0 0 0.2 0.2 {}
C {sky130_stdcells/a21o_1.sym} 3400 -200 0 0 {name=xsel6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3320 -240 0 0 {name=l151 lab=row3}
C {lab_pin.sym} 3320 -200 0 0 {name=l152 lab=col1}
C {lab_pin.sym} 3320 -160 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 3480 -200 0 0 {name=l154 lab=sel6}
T {unit k=13, row 3 col 1} 3450 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3550 -50 0 0 {name=XCP6 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 3550 -80 0 0 {name=l155 lab=outp}
C {lab_pin.sym} 3550 -20 0 0 {name=l156 lab=botp6}
T {band unit, C0 about 6 units} 3600 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 -50 0 0 {name=XCN6 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 3800 -80 0 0 {name=l157 lab=outn}
C {lab_pin.sym} 3800 -20 0 0 {name=l158 lab=botn6}
T {band unit, C0 about 6 units} 3850 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3530 100 0 0 {name=MSP6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3550 70 0 0 {name=l159 lab=botp6}
C {lab_pin.sym} 3550 130 0 0 {name=l160 lab=vss}
C {lab_pin.sym} 3510 100 0 0 {name=l161 lab=sel6}
C {lab_pin.sym} 3550 100 0 0 {name=l162 lab=vss}
T {ron x cu about 10 ps} 3580 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3780 100 0 0 {name=MSN6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3800 70 0 0 {name=l163 lab=botn6}
C {lab_pin.sym} 3800 130 0 0 {name=l164 lab=vss}
C {lab_pin.sym} 3760 100 0 0 {name=l165 lab=sel6}
C {lab_pin.sym} 3800 100 0 0 {name=l166 lab=vss}
T {ron x cu about 10 ps} 3830 50 0 0 0.2 0.2 {}
C {sky130_stdcells/a21o_1.sym} 4100 -200 0 0 {name=xsel7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 4020 -240 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 4020 -200 0 0 {name=l168 lab=vss}
C {lab_pin.sym} 4020 -160 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 4180 -200 0 0 {name=l170 lab=sel7}
T {dummy unit, select tied off} 4150 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4250 -50 0 0 {name=XCP7 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 4250 -80 0 0 {name=l171 lab=outp}
C {lab_pin.sym} 4250 -20 0 0 {name=l172 lab=botp7}
T {band unit, C0 about 6 units} 4300 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 -50 0 0 {name=XCN7 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 4500 -80 0 0 {name=l173 lab=outn}
C {lab_pin.sym} 4500 -20 0 0 {name=l174 lab=botn7}
T {band unit, C0 about 6 units} 4550 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4230 100 0 0 {name=MSP7 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4250 70 0 0 {name=l175 lab=botp7}
C {lab_pin.sym} 4250 130 0 0 {name=l176 lab=vss}
C {lab_pin.sym} 4210 100 0 0 {name=l177 lab=sel7}
C {lab_pin.sym} 4250 100 0 0 {name=l178 lab=vss}
T {ron x cu about 10 ps} 4280 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4480 100 0 0 {name=MSN7 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4500 70 0 0 {name=l179 lab=botn7}
C {lab_pin.sym} 4500 130 0 0 {name=l180 lab=vss}
C {lab_pin.sym} 4460 100 0 0 {name=l181 lab=sel7}
C {lab_pin.sym} 4500 100 0 0 {name=l182 lab=vss}
T {ron x cu about 10 ps} 4530 50 0 0 0.2 0.2 {}
C {sky130_stdcells/a21o_1.sym} -800 600 0 0 {name=xsel8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -880 560 0 0 {name=l183 lab=row1}
C {lab_pin.sym} -880 600 0 0 {name=l184 lab=col3}
C {lab_pin.sym} -880 640 0 0 {name=l185 lab=row2}
C {lab_pin.sym} -720 600 0 0 {name=l186 lab=sel8}
T {unit k=7, row 1 col 3} -750 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -650 750 0 0 {name=XCP8 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} -650 720 0 0 {name=l187 lab=outp}
C {lab_pin.sym} -650 780 0 0 {name=l188 lab=botp8}
T {band unit, C0 about 6 units} -600 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 750 0 0 {name=XCN8 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 720 0 0 {name=l189 lab=outn}
C {lab_pin.sym} -400 780 0 0 {name=l190 lab=botn8}
T {band unit, C0 about 6 units} -350 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -670 900 0 0 {name=MSP8 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -650 870 0 0 {name=l191 lab=botp8}
C {lab_pin.sym} -650 930 0 0 {name=l192 lab=vss}
C {lab_pin.sym} -690 900 0 0 {name=l193 lab=sel8}
C {lab_pin.sym} -650 900 0 0 {name=l194 lab=vss}
T {ron x cu about 10 ps} -620 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -420 900 0 0 {name=MSN8 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -400 870 0 0 {name=l195 lab=botn8}
C {lab_pin.sym} -400 930 0 0 {name=l196 lab=vss}
C {lab_pin.sym} -440 900 0 0 {name=l197 lab=sel8}
C {lab_pin.sym} -400 900 0 0 {name=l198 lab=vss}
T {ron x cu about 10 ps} -370 850 0 0 0.2 0.2 {}
C {sky130_stdcells/a21o_1.sym} -100 600 0 0 {name=xsel9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -180 560 0 0 {name=l199 lab=row0}
C {lab_pin.sym} -180 600 0 0 {name=l200 lab=col2}
C {lab_pin.sym} -180 640 0 0 {name=l201 lab=row1}
C {lab_pin.sym} -20 600 0 0 {name=l202 lab=sel9}
T {unit k=2, row 0 col 2} -50 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 50 750 0 0 {name=XCP9 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 50 720 0 0 {name=l203 lab=outp}
C {lab_pin.sym} 50 780 0 0 {name=l204 lab=botp9}
T {band unit, C0 about 6 units} 100 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 750 0 0 {name=XCN9 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 720 0 0 {name=l205 lab=outn}
C {lab_pin.sym} 300 780 0 0 {name=l206 lab=botn9}
T {band unit, C0 about 6 units} 350 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 30 900 0 0 {name=MSP9 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 50 870 0 0 {name=l207 lab=botp9}
C {lab_pin.sym} 50 930 0 0 {name=l208 lab=vss}
C {lab_pin.sym} 10 900 0 0 {name=l209 lab=sel9}
C {lab_pin.sym} 50 900 0 0 {name=l210 lab=vss}
T {ron x cu about 10 ps} 80 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 900 0 0 {name=MSN9 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 870 0 0 {name=l211 lab=botn9}
C {lab_pin.sym} 300 930 0 0 {name=l212 lab=vss}
C {lab_pin.sym} 260 900 0 0 {name=l213 lab=sel9}
C {lab_pin.sym} 300 900 0 0 {name=l214 lab=vss}
T {ron x cu about 10 ps} 330 850 0 0 0.2 0.2 {}
C {sky130_stdcells/a21o_1.sym} 600 600 0 0 {name=xsel10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 520 560 0 0 {name=l215 lab=row3}
C {lab_pin.sym} 520 600 0 0 {name=l216 lab=col2}
C {lab_pin.sym} 520 640 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 680 600 0 0 {name=l218 lab=sel10}
T {unit k=14, row 3 col 2} 650 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 750 0 0 {name=XCP10 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 750 720 0 0 {name=l219 lab=outp}
C {lab_pin.sym} 750 780 0 0 {name=l220 lab=botp10}
T {band unit, C0 about 6 units} 800 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 750 0 0 {name=XCN10 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 720 0 0 {name=l221 lab=outn}
C {lab_pin.sym} 1000 780 0 0 {name=l222 lab=botn10}
T {band unit, C0 about 6 units} 1050 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 730 900 0 0 {name=MSP10 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 750 870 0 0 {name=l223 lab=botp10}
C {lab_pin.sym} 750 930 0 0 {name=l224 lab=vss}
C {lab_pin.sym} 710 900 0 0 {name=l225 lab=sel10}
C {lab_pin.sym} 750 900 0 0 {name=l226 lab=vss}
T {ron x cu about 10 ps} 780 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 900 0 0 {name=MSN10 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 870 0 0 {name=l227 lab=botn10}
C {lab_pin.sym} 1000 930 0 0 {name=l228 lab=vss}
C {lab_pin.sym} 960 900 0 0 {name=l229 lab=sel10}
C {lab_pin.sym} 1000 900 0 0 {name=l230 lab=vss}
T {ron x cu about 10 ps} 1030 850 0 0 0.2 0.2 {}
C {sky130_stdcells/a21o_1.sym} 1300 600 0 0 {name=xsel11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1220 560 0 0 {name=l231 lab=row2}
C {lab_pin.sym} 1220 600 0 0 {name=l232 lab=col3}
C {lab_pin.sym} 1220 640 0 0 {name=l233 lab=row3}
C {lab_pin.sym} 1380 600 0 0 {name=l234 lab=sel11}
T {unit k=11, row 2 col 3} 1350 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 750 0 0 {name=XCP11 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1450 720 0 0 {name=l235 lab=outp}
C {lab_pin.sym} 1450 780 0 0 {name=l236 lab=botp11}
T {band unit, C0 about 6 units} 1500 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 750 0 0 {name=XCN11 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 720 0 0 {name=l237 lab=outn}
C {lab_pin.sym} 1700 780 0 0 {name=l238 lab=botn11}
T {band unit, C0 about 6 units} 1750 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1430 900 0 0 {name=MSP11 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1450 870 0 0 {name=l239 lab=botp11}
C {lab_pin.sym} 1450 930 0 0 {name=l240 lab=vss}
C {lab_pin.sym} 1410 900 0 0 {name=l241 lab=sel11}
C {lab_pin.sym} 1450 900 0 0 {name=l242 lab=vss}
T {ron x cu about 10 ps} 1480 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 900 0 0 {name=MSN11 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 870 0 0 {name=l243 lab=botn11}
C {lab_pin.sym} 1700 930 0 0 {name=l244 lab=vss}
C {lab_pin.sym} 1660 900 0 0 {name=l245 lab=sel11}
C {lab_pin.sym} 1700 900 0 0 {name=l246 lab=vss}
T {ron x cu about 10 ps} 1730 850 0 0 0.2 0.2 {}
C {sky130_stdcells/a21o_1.sym} 2000 600 0 0 {name=xsel12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1920 560 0 0 {name=l247 lab=row0}
C {lab_pin.sym} 1920 600 0 0 {name=l248 lab=col0}
C {lab_pin.sym} 1920 640 0 0 {name=l249 lab=row1}
C {lab_pin.sym} 2080 600 0 0 {name=l250 lab=sel12}
T {unit k=0, row 0 col 0} 2050 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2150 750 0 0 {name=XCP12 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 2150 720 0 0 {name=l251 lab=outp}
C {lab_pin.sym} 2150 780 0 0 {name=l252 lab=botp12}
T {band unit, C0 about 6 units} 2200 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 750 0 0 {name=XCN12 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 720 0 0 {name=l253 lab=outn}
C {lab_pin.sym} 2400 780 0 0 {name=l254 lab=botn12}
T {band unit, C0 about 6 units} 2450 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2130 900 0 0 {name=MSP12 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2150 870 0 0 {name=l255 lab=botp12}
C {lab_pin.sym} 2150 930 0 0 {name=l256 lab=vss}
C {lab_pin.sym} 2110 900 0 0 {name=l257 lab=sel12}
C {lab_pin.sym} 2150 900 0 0 {name=l258 lab=vss}
T {ron x cu about 10 ps} 2180 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 900 0 0 {name=MSN12 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2400 870 0 0 {name=l259 lab=botn12}
C {lab_pin.sym} 2400 930 0 0 {name=l260 lab=vss}
C {lab_pin.sym} 2360 900 0 0 {name=l261 lab=sel12}
C {lab_pin.sym} 2400 900 0 0 {name=l262 lab=vss}
T {ron x cu about 10 ps} 2430 850 0 0 0.2 0.2 {}
C {sky130_stdcells/a21o_1.sym} 2700 600 0 0 {name=xsel13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2620 560 0 0 {name=l263 lab=row2}
C {lab_pin.sym} 2620 600 0 0 {name=l264 lab=col0}
C {lab_pin.sym} 2620 640 0 0 {name=l265 lab=row3}
C {lab_pin.sym} 2780 600 0 0 {name=l266 lab=sel13}
T {unit k=8, row 2 col 0} 2750 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2850 750 0 0 {name=XCP13 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 2850 720 0 0 {name=l267 lab=outp}
C {lab_pin.sym} 2850 780 0 0 {name=l268 lab=botp13}
T {band unit, C0 about 6 units} 2900 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 750 0 0 {name=XCN13 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 3100 720 0 0 {name=l269 lab=outn}
C {lab_pin.sym} 3100 780 0 0 {name=l270 lab=botn13}
T {band unit, C0 about 6 units} 3150 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2830 900 0 0 {name=MSP13 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2850 870 0 0 {name=l271 lab=botp13}
C {lab_pin.sym} 2850 930 0 0 {name=l272 lab=vss}
C {lab_pin.sym} 2810 900 0 0 {name=l273 lab=sel13}
C {lab_pin.sym} 2850 900 0 0 {name=l274 lab=vss}
T {ron x cu about 10 ps} 2880 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3080 900 0 0 {name=MSN13 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3100 870 0 0 {name=l275 lab=botn13}
C {lab_pin.sym} 3100 930 0 0 {name=l276 lab=vss}
C {lab_pin.sym} 3060 900 0 0 {name=l277 lab=sel13}
C {lab_pin.sym} 3100 900 0 0 {name=l278 lab=vss}
T {ron x cu about 10 ps} 3130 850 0 0 0.2 0.2 {}
C {sky130_stdcells/a21o_1.sym} 3400 600 0 0 {name=xsel14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3320 560 0 0 {name=l279 lab=row0}
C {lab_pin.sym} 3320 600 0 0 {name=l280 lab=col3}
C {lab_pin.sym} 3320 640 0 0 {name=l281 lab=row1}
C {lab_pin.sym} 3480 600 0 0 {name=l282 lab=sel14}
T {unit k=3, row 0 col 3} 3450 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3550 750 0 0 {name=XCP14 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 3550 720 0 0 {name=l283 lab=outp}
C {lab_pin.sym} 3550 780 0 0 {name=l284 lab=botp14}
T {band unit, C0 about 6 units} 3600 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 750 0 0 {name=XCN14 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 3800 720 0 0 {name=l285 lab=outn}
C {lab_pin.sym} 3800 780 0 0 {name=l286 lab=botn14}
T {band unit, C0 about 6 units} 3850 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3530 900 0 0 {name=MSP14 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3550 870 0 0 {name=l287 lab=botp14}
C {lab_pin.sym} 3550 930 0 0 {name=l288 lab=vss}
C {lab_pin.sym} 3510 900 0 0 {name=l289 lab=sel14}
C {lab_pin.sym} 3550 900 0 0 {name=l290 lab=vss}
T {ron x cu about 10 ps} 3580 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3780 900 0 0 {name=MSN14 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3800 870 0 0 {name=l291 lab=botn14}
C {lab_pin.sym} 3800 930 0 0 {name=l292 lab=vss}
C {lab_pin.sym} 3760 900 0 0 {name=l293 lab=sel14}
C {lab_pin.sym} 3800 900 0 0 {name=l294 lab=vss}
T {ron x cu about 10 ps} 3830 850 0 0 0.2 0.2 {}
C {sky130_stdcells/a21o_1.sym} 4100 600 0 0 {name=xsel15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 4020 560 0 0 {name=l295 lab=row3}
C {lab_pin.sym} 4020 600 0 0 {name=l296 lab=col0}
C {lab_pin.sym} 4020 640 0 0 {name=l297 lab=vss}
C {lab_pin.sym} 4180 600 0 0 {name=l298 lab=sel15}
T {unit k=12, row 3 col 0} 4150 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4250 750 0 0 {name=XCP15 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 4250 720 0 0 {name=l299 lab=outp}
C {lab_pin.sym} 4250 780 0 0 {name=l300 lab=botp15}
T {band unit, C0 about 6 units} 4300 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 750 0 0 {name=XCN15 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 4500 720 0 0 {name=l301 lab=outn}
C {lab_pin.sym} 4500 780 0 0 {name=l302 lab=botn15}
T {band unit, C0 about 6 units} 4550 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4230 900 0 0 {name=MSP15 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4250 870 0 0 {name=l303 lab=botp15}
C {lab_pin.sym} 4250 930 0 0 {name=l304 lab=vss}
C {lab_pin.sym} 4210 900 0 0 {name=l305 lab=sel15}
C {lab_pin.sym} 4250 900 0 0 {name=l306 lab=vss}
T {ron x cu about 10 ps} 4280 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4480 900 0 0 {name=MSN15 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4500 870 0 0 {name=l307 lab=botn15}
C {lab_pin.sym} 4500 930 0 0 {name=l308 lab=vss}
C {lab_pin.sym} 4460 900 0 0 {name=l309 lab=sel15}
C {lab_pin.sym} 4500 900 0 0 {name=l310 lab=vss}
T {ron x cu about 10 ps} 4530 850 0 0 0.2 0.2 {}
