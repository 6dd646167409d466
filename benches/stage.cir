* four ring stages in a ring at a fixed ring current, band lines from bench sources

vdd vdd 0 {vdd}
vss vss 0 0

* ring current, ten times the reference through a kit mirror (m = 100 and 1000)
* L = 1 um as in the product's ring mirror, so the copy holds within about 2 % over the output's
* 0.4 to 0.6 V drop.
* W = 5 um at those counts holds the diode near weak inversion at 0.3 mA, so the output stays in
* saturation up to about 1.5 V on ring_supply at ss, where vdd is 1.71 V.
iref ref 0 dc {ring_current / 10}
xdiode ref ref vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=100 m=100
xmirror drain ref vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1000 m=1000
vsense drain ring_supply 0

* plate bias, with an output resistance above the bias block's
vmid_source vmid_level 0 dc {vdd / 2}
rmid vmid_level vmid 1k

* row and column lines reach the stages through kit buffers
vrow3 row3_logic 0 dc 0
vrow2 row2_logic 0 dc 0
vrow1 row1_logic 0 dc 0
vrow0 row0_logic 0 dc 0
vcol3 col3_logic 0 dc 0
vcol2 col2_logic 0 dc 0
vcol1 col1_logic 0 dc 0
vcol0 col0_logic 0 dc 0
xrow3 row3_logic vss vss vdd vdd row3 sky130_fd_sc_hd__buf_1
xrow2 row2_logic vss vss vdd vdd row2 sky130_fd_sc_hd__buf_1
xrow1 row1_logic vss vss vdd vdd row1 sky130_fd_sc_hd__buf_1
xrow0 row0_logic vss vss vdd vdd row0 sky130_fd_sc_hd__buf_1
xcol3 col3_logic vss vss vdd vdd col3 sky130_fd_sc_hd__buf_1
xcol2 col2_logic vss vss vdd vdd col2 sky130_fd_sc_hd__buf_1
xcol1 col1_logic vss vss vdd vdd col1 sky130_fd_sc_hd__buf_1
xcol0 col0_logic vss vss vdd vdd col0 sky130_fd_sc_hd__buf_1

* the crossing into the first stage gives the odd inversion
xstage1 vdd vss ring_supply vmid n4 p4 p1 n1 row3 row2 row1 row0 col3 col2 col1 col0 ring_stage
xstage2 vdd vss ring_supply vmid p1 n1 p2 n2 row3 row2 row1 row0 col3 col2 col1 col0 ring_stage
xstage3 vdd vss ring_supply vmid p2 n2 p3 n3 row3 row2 row1 row0 col3 col2 col1 col0 ring_stage
xstage4 vdd vss ring_supply vmid p3 n3 p4 n4 row3 row2 row1 row0 col3 col2 col1 col0 ring_stage

* the symmetric ring can sit at its balance point, so the first stage starts unbalanced
.ic v(p1)={vdd/2} v(n1)=0
