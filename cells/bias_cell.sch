v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=VG}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=VC}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MS1 l=8u w=32u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l1 lab=mid1}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=VG}
C {lab_pin.sym} 120 -30 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VDDA}
T {replica of five unary sources} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MS2 l=8u w=32u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=mid2}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=VG}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=mid1}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDDA}
T {768 um2 for 0.08 % at slow} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MS3 l=8u w=32u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l9 lab=src}
C {lab_pin.sym} 680 0 0 0 {name=l10 lab=VG}
C {lab_pin.sym} 720 -30 0 1 {name=l11 lab=mid2}
C {lab_pin.sym} 720 0 0 1 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MC l=0.5u w=24u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l13 lab=VG}
C {lab_pin.sym} 980 0 0 0 {name=l14 lab=VC}
C {lab_pin.sym} 1020 -30 0 1 {name=l15 lab=src}
C {lab_pin.sym} 1020 0 0 1 {name=l16 lab=VDDA}
T {replica of five cascodes} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 220 0 0 {name=MD l=10u w=0.74u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 250 0 1 {name=l17 lab=VC}
C {lab_pin.sym} 80 220 0 0 {name=l18 lab=VC}
C {lab_pin.sym} 120 190 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 120 220 0 1 {name=l20 lab=VDDA}
T {0.74 um: VC as high as the binary source's margin at slow allows} 40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 220 0 0 {name=CC2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 190 0 0 {name=l21 lab=VC}
C {lab_pin.sym} 400 250 0 0 {name=l22 lab=VDDA}
T {VC too: VG already has the sources' gates} 340 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 220 0 0 {name=CC model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 190 0 0 {name=l23 lab=VC}
C {lab_pin.sym} 700 250 0 0 {name=l24 lab=VDDA}
T {1.46 pF on VC with CC2 for the kick row} 640 270 0 0 0.2 0.2 {}
