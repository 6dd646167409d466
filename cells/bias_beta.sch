v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=pd}
C {opin.sym} -400 -140 0 0 {name=p4 lab=nbias}
C {opin.sym} -400 -120 0 0 {name=p5 lab=pbias}
C {opin.sym} -400 -100 0 0 {name=p6 lab=ifloor}
C {opin.sym} -400 -80 0 0 {name=p7 lab=vmid}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=mn1 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=nbias}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vss}
T {beta unit, same as bias users} -60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=mn2 W=4 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 170 0 0 {name=l5 lab=pbias}
C {lab_pin.sym} 380 200 0 0 {name=l6 lab=nbias}
C {lab_pin.sym} 420 230 0 0 {name=l7 lab=rs}
C {lab_pin.sym} 420 200 0 0 {name=l8 lab=vss}
T {K = 4, sets dVgs across R} 340 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 200 0 0 {name=rb L=25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 170 0 0 {name=l9 lab=rs}
C {lab_pin.sym} 800 230 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 780 200 0 0 {name=l11 lab=vss}
T {sets about 2 uA} 740 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=mp1 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 230 0 0 {name=l12 lab=nbias}
C {lab_pin.sym} 1180 200 0 0 {name=l13 lab=pbias}
C {lab_pin.sym} 1220 170 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1220 200 0 0 {name=l15 lab=vdd}
T {1:1 mirror, long L} 1140 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=mp2 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 230 0 0 {name=l16 lab=pbias}
C {lab_pin.sym} 1580 200 0 0 {name=l17 lab=pbias}
C {lab_pin.sym} 1620 170 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1620 200 0 0 {name=l19 lab=vdd}
T {1:1 mirror diode} 1540 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=mf W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 230 0 0 {name=l20 lab=ifloor}
C {lab_pin.sym} 1980 200 0 0 {name=l21 lab=pbias}
C {lab_pin.sym} 2020 170 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 2020 200 0 0 {name=l23 lab=vdd}
T {about 1/10 of unit, floor} 1940 270 0 0 0.2 0.2 {}
C {capa.sym} 0 460 0 0 {name=cwf m=1 value=20f}
C {lab_pin.sym} 0 430 0 0 {name=l24 lab=ifloor}
C {lab_pin.sym} 0 490 0 0 {name=l25 lab=vss}
T {wire load, route to pump} -60 530 0 0 0.2 0.2 {}
C {capa.sym} 400 460 0 0 {name=cwn m=1 value=30f}
C {lab_pin.sym} 400 430 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} 400 490 0 0 {name=l27 lab=vss}
T {wire load, route to amp} 340 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 460 0 0 {name=mst W=0.5 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 490 0 0 {name=l28 lab=st}
C {lab_pin.sym} 780 460 0 0 {name=l29 lab=pd}
C {lab_pin.sym} 820 430 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 820 460 0 0 {name=l31 lab=vdd}
T {weak pull-up, about 1 uA} 740 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 460 0 0 {name=msk W=10 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 430 0 0 {name=l32 lab=st}
C {lab_pin.sym} 1180 460 0 0 {name=l33 lab=nbias}
C {lab_pin.sym} 1220 490 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1220 460 0 0 {name=l35 lab=vss}
T {overpowers mst once running} 1140 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 460 0 0 {name=msi W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 430 0 0 {name=l36 lab=pbias}
C {lab_pin.sym} 1580 460 0 0 {name=l37 lab=st}
C {lab_pin.sym} 1620 490 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1620 460 0 0 {name=l39 lab=vss}
T {pulls pbias to ground until msk releases it, so no second stable state} 1540 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 460 0 0 {name=mpdi W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 490 0 0 {name=l40 lab=pdb}
C {lab_pin.sym} 1980 460 0 0 {name=l41 lab=pd}
C {lab_pin.sym} 2020 430 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 2020 460 0 0 {name=l43 lab=vdd}
T {min inverter for pdb} 1940 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=mndi W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 690 0 0 {name=l44 lab=pdb}
C {lab_pin.sym} -20 720 0 0 {name=l45 lab=pd}
C {lab_pin.sym} 20 750 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 20 720 0 0 {name=l47 lab=vss}
T {min inverter for pdb} -60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 720 0 0 {name=moffn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 690 0 0 {name=l48 lab=nbias}
C {lab_pin.sym} 380 720 0 0 {name=l49 lab=pd}
C {lab_pin.sym} 420 750 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 420 720 0 0 {name=l51 lab=vss}
T {clamps nbias in power-down} 340 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 720 0 0 {name=moffp W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 750 0 0 {name=l52 lab=pbias}
C {lab_pin.sym} 780 720 0 0 {name=l53 lab=pdb}
C {lab_pin.sym} 820 690 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 820 720 0 0 {name=l55 lab=vdd}
T {clamps pbias in power-down} 740 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 720 0 0 {name=moffs W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 690 0 0 {name=l56 lab=st}
C {lab_pin.sym} 1180 720 0 0 {name=l57 lab=pd}
C {lab_pin.sym} 1220 750 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1220 720 0 0 {name=l59 lab=vss}
T {holds start-up off} 1140 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 720 0 0 {name=mdiv W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 750 0 0 {name=l60 lab=dtop}
C {lab_pin.sym} 1580 720 0 0 {name=l61 lab=pd}
C {lab_pin.sym} 1620 690 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1620 720 0 0 {name=l63 lab=vdd}
T {opens divider in power-down} 1540 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 720 0 0 {name=rtop L=190 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 690 0 0 {name=l64 lab=dtop}
C {lab_pin.sym} 2000 750 0 0 {name=l65 lab=vref}
C {lab_pin.sym} 1980 720 0 0 {name=l66 lab=vss}
T {divider, about 2 uA} 1940 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 980 0 0 {name=rbot L=170 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 950 0 0 {name=l67 lab=vref}
C {lab_pin.sym} 0 1010 0 0 {name=l68 lab=vss}
C {lab_pin.sym} -20 980 0 0 {name=l69 lab=vss}
T {ratio sets 0.85 V at tt} -60 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 980 0 0 {name=mot W=4 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 950 0 0 {name=l70 lab=otail}
C {lab_pin.sym} 380 980 0 0 {name=l71 lab=nbias}
C {lab_pin.sym} 420 1010 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 420 980 0 0 {name=l73 lab=vss}
T {four units, slews 120 pF preset within the bias step} 340 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 980 0 0 {name=mo1 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 950 0 0 {name=l74 lab=od}
C {lab_pin.sym} 780 980 0 0 {name=l75 lab=vmid}
C {lab_pin.sym} 820 1010 0 0 {name=l76 lab=otail}
C {lab_pin.sym} 820 980 0 0 {name=l77 lab=vss}
T {lvt pair keeps tail headroom} 740 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 980 0 0 {name=mo2 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 950 0 0 {name=l78 lab=og}
C {lab_pin.sym} 1180 980 0 0 {name=l79 lab=vref}
C {lab_pin.sym} 1220 1010 0 0 {name=l80 lab=otail}
C {lab_pin.sym} 1220 980 0 0 {name=l81 lab=vss}
T {matched to mo1} 1140 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 980 0 0 {name=mol1 W=4 L=2 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1010 0 0 {name=l82 lab=od}
C {lab_pin.sym} 1580 980 0 0 {name=l83 lab=od}
C {lab_pin.sym} 1620 950 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 1620 980 0 0 {name=l85 lab=vdd}
T {mirror load diode, 4x keeps od level with the 4x tail} 1540 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 980 0 0 {name=mol2 W=4 L=2 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 1010 0 0 {name=l86 lab=og}
C {lab_pin.sym} 1980 980 0 0 {name=l87 lab=od}
C {lab_pin.sym} 2020 950 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 2020 980 0 0 {name=l89 lab=vdd}
T {mirror load, matched} 1940 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1240 0 0 {name=mdrv W=8 L=0.5 nf=1 mult=3 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1270 0 0 {name=l90 lab=vmid}
C {lab_pin.sym} -20 1240 0 0 {name=l91 lab=og}
C {lab_pin.sym} 20 1210 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 20 1240 0 0 {name=l93 lab=vdd}
T {pull-up, 3x charges the 120 pF preset at about 10 V/us} -60 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1240 0 0 {name=msink W=4 L=2 nf=1 mult=30 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1210 0 0 {name=l94 lab=vmid}
C {lab_pin.sym} 380 1240 0 0 {name=l95 lab=nbias}
C {lab_pin.sym} 420 1270 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 420 1240 0 0 {name=l97 lab=vss}
T {pull-down, 30x unit} 340 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1240 0 0 {name=mogoff W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1270 0 0 {name=l98 lab=og}
C {lab_pin.sym} 780 1240 0 0 {name=l99 lab=pdb}
C {lab_pin.sym} 820 1210 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 820 1240 0 0 {name=l101 lab=vdd}
T {turns pull-up off in power-down} 740 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1240 0 0 {name=cc model=cap_mim_m3_1 W=10 L=10 MF=2 spiceprefix=X}
C {lab_pin.sym} 1200 1210 0 0 {name=l102 lab=og}
C {lab_pin.sym} 1200 1270 0 0 {name=l103 lab=vmid}
T {Miller compensation} 1140 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1240 0 0 {name=cl model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1210 0 0 {name=l104 lab=vmid}
C {lab_pin.sym} 1600 1270 0 0 {name=l105 lab=vss}
T {local decoupling, supplies switch spikes} 1540 1310 0 0 0.2 0.2 {}
C {capa.sym} 2000 1240 0 0 {name=cwm m=1 value=30f}
C {lab_pin.sym} 2000 1210 0 0 {name=l106 lab=vmid}
C {lab_pin.sym} 2000 1270 0 0 {name=l107 lab=vss}
T {wire load, route to filter} 1940 1310 0 0 0.2 0.2 {}
