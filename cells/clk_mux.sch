v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=ring}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=ref}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=bypass}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=hold}
C {opin.sym} -400 -280 0 0 {name=p7 lab=out}
C {sky130_stdcells/nor3_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 -40 0 0 {name=l8 lab=bypass}
C {lab_pin.sym} -60 0 0 0 {name=l9 lab=hold}
C {lab_pin.sym} -60 40 0 0 {name=l10 lab=ref_en}
C {lab_pin.sym} 60 0 0 0 {name=l11 lab=ring_d}
T {ring side request, min cell} -60 70 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtn_1.sym} 360 0 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 270 -20 0 0 {name=l12 lab=ring}
C {lab_pin.sym} 270 0 0 0 {name=l13 lab=ring_d}
C {lab_pin.sym} 270 20 0 0 {name=l14 lab=ring_clear_b}
C {lab_pin.sym} 450 -20 0 0 {name=l15 lab=ring_sync}
T {falling edge, enable changes while ring is low} 300 70 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtn_1.sym} 720 0 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 630 -20 0 0 {name=l16 lab=ring}
C {lab_pin.sym} 630 0 0 0 {name=l17 lab=ring_sync}
C {lab_pin.sym} 630 20 0 0 {name=l18 lab=ring_clear_b}
C {lab_pin.sym} 810 -20 0 0 {name=l19 lab=ring_en}
T {second synchroniser stage} 660 70 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1080 0 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1040 0 0 0 {name=l20 lab=bypass}
C {lab_pin.sym} 1120 0 0 0 {name=l21 lab=bypass_b}
T {static input, min cell} 1020 70 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1440 0 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1380 -20 0 0 {name=l22 lab=bypass_b}
C {lab_pin.sym} 1380 20 0 0 {name=l23 lab=ring_en}
C {lab_pin.sym} 1500 0 0 0 {name=l24 lab=ref_d}
T {ref side request, min cell} 1380 70 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtn_1.sym} 1800 0 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1710 -20 0 0 {name=l25 lab=ref}
C {lab_pin.sym} 1710 0 0 0 {name=l26 lab=ref_d}
C {lab_pin.sym} 1710 20 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1890 -20 0 0 {name=l28 lab=ref_sync}
T {falling edge, enable changes while ref is low} 1740 70 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtn_1.sym} 2160 0 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2070 -20 0 0 {name=l29 lab=ref}
C {lab_pin.sym} 2070 0 0 0 {name=l30 lab=ref_sync}
C {lab_pin.sym} 2070 20 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 2250 -20 0 0 {name=l32 lab=ref_en}
T {second synchroniser stage} 2100 70 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 2520 0 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2430 -20 0 0 {name=l33 lab=ref}
C {lab_pin.sym} 2430 0 0 0 {name=l34 lab=hold}
C {lab_pin.sym} 2430 20 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 2610 -20 0 0 {name=l36 lab=hold_sync}
T {hold seen on ref} 2460 70 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 0 220 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 200 0 0 {name=l37 lab=ref}
C {lab_pin.sym} -90 220 0 0 {name=l38 lab=hold_sync}
C {lab_pin.sym} -90 240 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 90 200 0 0 {name=l40 lab=hold_late}
T {two ref cycles after hold} -60 290 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 360 220 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 300 200 0 0 {name=l41 lab=hold}
C {lab_pin.sym} 300 240 0 0 {name=l42 lab=hold_late}
C {lab_pin.sym} 420 220 0 0 {name=l43 lab=ring_clear_b}
T {clear ends with hold} 300 290 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_2.sym} 720 220 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 660 200 0 0 {name=l44 lab=ring}
C {lab_pin.sym} 660 240 0 0 {name=l45 lab=ring_en}
C {lab_pin.sym} 780 220 0 0 {name=l46 lab=ring_gated_b}
T {x2 cell, 800 MHz edge} 660 290 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1080 220 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1020 200 0 0 {name=l47 lab=ref}
C {lab_pin.sym} 1020 240 0 0 {name=l48 lab=ref_en}
C {lab_pin.sym} 1140 220 0 0 {name=l49 lab=ref_gated_b}
T {25 MHz, min cell} 1020 290 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_2.sym} 1440 220 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1380 200 0 0 {name=l50 lab=ring_gated_b}
C {lab_pin.sym} 1380 240 0 0 {name=l51 lab=ref_gated_b}
C {lab_pin.sym} 1500 220 0 0 {name=l52 lab=out}
T {x2 cell, drives clk_buf input} 1380 290 0 0 0.2 0.2 {}
C {capa.sym} 1800 220 0 0 {name=C1 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 190 0 0 {name=l53 lab=ring}
C {lab_pin.sym} 1800 250 0 0 {name=l54 lab=vss}
T {wire load, ring clock to 3 cells} 1820 260 0 0 0.2 0.2 {}
C {capa.sym} 2160 220 0 0 {name=C2 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2160 190 0 0 {name=l55 lab=out}
C {lab_pin.sym} 2160 250 0 0 {name=l56 lab=vss}
T {wire load, mux to buffer} 2180 260 0 0 0.2 0.2 {}
