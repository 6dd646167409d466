v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -1200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1200 -1180 0 0 {name=p2 lab=vss}
C {ipin.sym} -1200 -1160 0 0 {name=p3 lab=band3}
C {ipin.sym} -1200 -1140 0 0 {name=p4 lab=band2}
C {ipin.sym} -1200 -1120 0 0 {name=p5 lab=band1}
C {ipin.sym} -1200 -1100 0 0 {name=p6 lab=band0}
C {opin.sym} -1200 -1080 0 0 {name=p7 lab=row3}
C {opin.sym} -1200 -1060 0 0 {name=p8 lab=row2}
C {opin.sym} -1200 -1040 0 0 {name=p9 lab=row1}
C {opin.sym} -1200 -1020 0 0 {name=p10 lab=row0}
C {opin.sym} -1200 -1000 0 0 {name=p11 lab=col3}
C {opin.sym} -1200 -980 0 0 {name=p12 lab=col2}
C {opin.sym} -1200 -960 0 0 {name=p13 lab=col1}
C {opin.sym} -1200 -940 0 0 {name=p14 lab=col0}
C {sky130_stdcells/buf_1.sym} -400 -600 0 0 {name=xrow0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 -600 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -360 -600 0 0 {name=l2 lab=row0}
C {sky130_stdcells/buf_1.sym} 0 -600 0 0 {name=xcol3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 -600 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 40 -600 0 0 {name=l20 lab=col3}
T {row0 always on, col3 always off, each from a buffer; the kit's tie cell is a 0.045 um poly resistor,
and its mismatch model can draw a negative value that makes the line unstable} -350 -720 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} -400 -400 0 0 {name=xrow1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -460 -420 0 0 {name=l3 lab=band3}
C {lab_pin.sym} -460 -380 0 0 {name=l4 lab=band2}
C {lab_pin.sym} -340 -400 0 0 {name=l5 lab=row1}
T {static line, min drive} -350 -480 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} -400 -200 0 0 {name=xrow2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 -200 0 0 {name=l6 lab=band3}
C {lab_pin.sym} -360 -200 0 0 {name=l7 lab=row2}
T {static line, min drive} -350 -280 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} -400 0 0 0 {name=xrow3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -460 -20 0 0 {name=l8 lab=band3}
C {lab_pin.sym} -460 20 0 0 {name=l9 lab=band2}
C {lab_pin.sym} -340 0 0 0 {name=l10 lab=row3}
T {static line, min drive} -350 -80 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 0 -400 0 0 {name=xcol0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 -420 0 0 {name=l11 lab=band1}
C {lab_pin.sym} -60 -380 0 0 {name=l12 lab=band0}
C {lab_pin.sym} 60 -400 0 0 {name=l13 lab=col0}
T {static line, min drive} 50 -480 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 0 -200 0 0 {name=xcol1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 -200 0 0 {name=l14 lab=band1}
C {lab_pin.sym} 40 -200 0 0 {name=l15 lab=col1}
T {static line, min drive} 50 -280 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 0 0 0 0 {name=xcol2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 -20 0 0 {name=l16 lab=band1}
C {lab_pin.sym} -60 20 0 0 {name=l17 lab=band0}
C {lab_pin.sym} 60 0 0 0 {name=l18 lab=col2}
T {static line, min drive} 50 -80 0 0 0.2 0.2 {}
