v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VSSA}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=NBIAS}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=IB0}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=IB1}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=IB2}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=IB3}
C {iopin.sym} -200 -80 0 0 {name=p7 lab=IB4}
C {iopin.sym} -200 -60 0 0 {name=p8 lab=IB5}
C {iopin.sym} -200 -40 0 0 {name=p9 lab=IB6}
C {iopin.sym} -200 -20 0 0 {name=p10 lab=IB7}
C {iopin.sym} -200 0 0 0 {name=p11 lab=IC0}
C {iopin.sym} -200 20 0 0 {name=p12 lab=IC1}
C {iopin.sym} -200 40 0 0 {name=p13 lab=IC2}
C {iopin.sym} -200 60 0 0 {name=p14 lab=IC3}
C {iopin.sym} -200 80 0 0 {name=p15 lab=IC4}
C {iopin.sym} -200 100 0 0 {name=p16 lab=IC5}
C {iopin.sym} -200 120 0 0 {name=p17 lab=IC6}
C {iopin.sym} -200 140 0 0 {name=p18 lab=IC7}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MB0 l=8u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=IB0}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=NBIAS}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=VSSA}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VSSA}
T {1.25 uA, five units} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MB1 l=8u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=IB1}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=NBIAS}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MB2 l=8u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l9 lab=IB2}
C {lab_pin.sym} 680 0 0 0 {name=l10 lab=NBIAS}
C {lab_pin.sym} 720 30 0 1 {name=l11 lab=VSSA}
C {lab_pin.sym} 720 0 0 1 {name=l12 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MB3 l=8u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l13 lab=IB3}
C {lab_pin.sym} 980 0 0 0 {name=l14 lab=NBIAS}
C {lab_pin.sym} 1020 30 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 1020 0 0 1 {name=l16 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 220 0 0 {name=MB4 l=8u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 190 0 1 {name=l17 lab=IB4}
C {lab_pin.sym} 80 220 0 0 {name=l18 lab=NBIAS}
C {lab_pin.sym} 120 250 0 1 {name=l19 lab=VSSA}
C {lab_pin.sym} 120 220 0 1 {name=l20 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 220 0 0 {name=MB5 l=8u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 190 0 1 {name=l21 lab=IB5}
C {lab_pin.sym} 380 220 0 0 {name=l22 lab=NBIAS}
C {lab_pin.sym} 420 250 0 1 {name=l23 lab=VSSA}
C {lab_pin.sym} 420 220 0 1 {name=l24 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 220 0 0 {name=MB6 l=8u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 190 0 1 {name=l25 lab=IB6}
C {lab_pin.sym} 680 220 0 0 {name=l26 lab=NBIAS}
C {lab_pin.sym} 720 250 0 1 {name=l27 lab=VSSA}
C {lab_pin.sym} 720 220 0 1 {name=l28 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 220 0 0 {name=MB7 l=8u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 190 0 1 {name=l29 lab=IB7}
C {lab_pin.sym} 980 220 0 0 {name=l30 lab=NBIAS}
C {lab_pin.sym} 1020 250 0 1 {name=l31 lab=VSSA}
C {lab_pin.sym} 1020 220 0 1 {name=l32 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 440 0 0 {name=MC0 l=8u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 410 0 1 {name=l33 lab=IC0}
C {lab_pin.sym} 80 440 0 0 {name=l34 lab=NBIAS}
C {lab_pin.sym} 120 470 0 1 {name=l35 lab=VSSA}
C {lab_pin.sym} 120 440 0 1 {name=l36 lab=VSSA}
T {0.5 uA, two units} 40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 440 0 0 {name=MC1 l=8u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 410 0 1 {name=l37 lab=IC1}
C {lab_pin.sym} 380 440 0 0 {name=l38 lab=NBIAS}
C {lab_pin.sym} 420 470 0 1 {name=l39 lab=VSSA}
C {lab_pin.sym} 420 440 0 1 {name=l40 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 440 0 0 {name=MC2 l=8u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 410 0 1 {name=l41 lab=IC2}
C {lab_pin.sym} 680 440 0 0 {name=l42 lab=NBIAS}
C {lab_pin.sym} 720 470 0 1 {name=l43 lab=VSSA}
C {lab_pin.sym} 720 440 0 1 {name=l44 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 440 0 0 {name=MC3 l=8u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 410 0 1 {name=l45 lab=IC3}
C {lab_pin.sym} 980 440 0 0 {name=l46 lab=NBIAS}
C {lab_pin.sym} 1020 470 0 1 {name=l47 lab=VSSA}
C {lab_pin.sym} 1020 440 0 1 {name=l48 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 660 0 0 {name=MC4 l=8u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 630 0 1 {name=l49 lab=IC4}
C {lab_pin.sym} 80 660 0 0 {name=l50 lab=NBIAS}
C {lab_pin.sym} 120 690 0 1 {name=l51 lab=VSSA}
C {lab_pin.sym} 120 660 0 1 {name=l52 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 660 0 0 {name=MC5 l=8u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l53 lab=IC5}
C {lab_pin.sym} 380 660 0 0 {name=l54 lab=NBIAS}
C {lab_pin.sym} 420 690 0 1 {name=l55 lab=VSSA}
C {lab_pin.sym} 420 660 0 1 {name=l56 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 660 0 0 {name=MC6 l=8u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 630 0 1 {name=l57 lab=IC6}
C {lab_pin.sym} 680 660 0 0 {name=l58 lab=NBIAS}
C {lab_pin.sym} 720 690 0 1 {name=l59 lab=VSSA}
C {lab_pin.sym} 720 660 0 1 {name=l60 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 660 0 0 {name=MC7 l=8u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 630 0 1 {name=l61 lab=IC7}
C {lab_pin.sym} 980 660 0 0 {name=l62 lab=NBIAS}
C {lab_pin.sym} 1020 690 0 1 {name=l63 lab=VSSA}
C {lab_pin.sym} 1020 660 0 1 {name=l64 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 100 880 0 0 {name=CN model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 850 0 0 {name=l65 lab=NBIAS}
C {lab_pin.sym} 100 910 0 0 {name=l66 lab=VSSA}
T {shared gate line, 1.35 pF} 40 930 0 0 0.2 0.2 {}
