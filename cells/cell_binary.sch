v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDDA}
C {ipin.sym} -200 -180 0 0 {name=p2 lab=VG}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=VC}
C {ipin.sym} -200 -140 0 0 {name=p4 lab=SWP}
C {ipin.sym} -200 -120 0 0 {name=p5 lab=SWN}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=OUTP}
C {iopin.sym} -200 -80 0 0 {name=p7 lab=OUTN}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MS1 l=8u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l1 lab=s1}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=VG}
C {lab_pin.sym} 120 -30 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VDDA}
T {one 0.8 um finger of the unary source} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MS2 l=8u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=s2}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=VG}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=s1}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDDA}
T {six in series give 1/16 of a unary cell} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MS3 l=8u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l9 lab=s3}
C {lab_pin.sym} 680 0 0 0 {name=l10 lab=VG}
C {lab_pin.sym} 720 -30 0 1 {name=l11 lab=s2}
C {lab_pin.sym} 720 0 0 1 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MS4 l=8u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l13 lab=s4}
C {lab_pin.sym} 980 0 0 0 {name=l14 lab=VG}
C {lab_pin.sym} 1020 -30 0 1 {name=l15 lab=s3}
C {lab_pin.sym} 1020 0 0 1 {name=l16 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 220 0 0 {name=MS5 l=8u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 250 0 1 {name=l17 lab=s5}
C {lab_pin.sym} 80 220 0 0 {name=l18 lab=VG}
C {lab_pin.sym} 120 190 0 1 {name=l19 lab=s4}
C {lab_pin.sym} 120 220 0 1 {name=l20 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 220 0 0 {name=MS6 l=8u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 250 0 1 {name=l21 lab=src}
C {lab_pin.sym} 380 220 0 0 {name=l22 lab=VG}
C {lab_pin.sym} 420 190 0 1 {name=l23 lab=s5}
C {lab_pin.sym} 420 220 0 1 {name=l24 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 220 0 0 {name=MC l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 250 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 680 220 0 0 {name=l26 lab=VC}
C {lab_pin.sym} 720 190 0 1 {name=l27 lab=src}
C {lab_pin.sym} 720 220 0 1 {name=l28 lab=VDDA}
T {cascode at the unary density} 640 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 220 0 0 {name=MP l=4.8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 250 0 1 {name=l29 lab=OUTP}
C {lab_pin.sym} 980 220 0 0 {name=l30 lab=SWP}
C {lab_pin.sym} 1020 190 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 1020 220 0 1 {name=l32 lab=VDDA}
T {switch at the unary density, W 0.15 since L 4.8 is all the unit holds} 940 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 440 0 0 {name=MN l=4.8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 470 0 1 {name=l33 lab=OUTN}
C {lab_pin.sym} 80 440 0 0 {name=l34 lab=SWN}
C {lab_pin.sym} 120 410 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 120 440 0 1 {name=l36 lab=VDDA}
T {switch, 0.15 um wide under the gate and 0.3 um at the contacts} 40 490 0 0 0.2 0.2 {}
