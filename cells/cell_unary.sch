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
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MS1 l=8u w=6.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l1 lab=mid1}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=VG}
C {lab_pin.sym} 120 -30 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VDDA}
T {source, 154 um2 in all for 0.25 % at slow} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MS2 l=8u w=6.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=mid2}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=VG}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=mid1}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDDA}
T {stacked past the 10 um model limit} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MS3 l=8u w=6.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l9 lab=src}
C {lab_pin.sym} 680 0 0 0 {name=l10 lab=VG}
C {lab_pin.sym} 720 -30 0 1 {name=l11 lab=mid2}
C {lab_pin.sym} 720 0 0 1 {name=l12 lab=VDDA}
T {0.8 um fingers, as the binary unit} 640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MC l=0.5u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 980 0 0 0 {name=l14 lab=VC}
C {lab_pin.sym} 1020 -30 0 1 {name=l15 lab=src}
C {lab_pin.sym} 1020 0 0 1 {name=l16 lab=VDDA}
T {cascode, weak inversion for a low Vdsat} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 220 0 0 {name=MP l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 250 0 1 {name=l17 lab=OUTP}
C {lab_pin.sym} 80 220 0 0 {name=l18 lab=SWP}
C {lab_pin.sym} 120 190 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 120 220 0 1 {name=l20 lab=VDDA}
T {switch, W/L 0.5: a higher tail for its own Vds at ff, hot, low supply} 40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 220 0 0 {name=MN l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 250 0 1 {name=l21 lab=OUTN}
C {lab_pin.sym} 380 220 0 0 {name=l22 lab=SWN}
C {lab_pin.sym} 420 190 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 420 220 0 1 {name=l24 lab=VDDA}
T {switch, W rather than L halved, for half the gate charge} 340 270 0 0 0.2 0.2 {}
