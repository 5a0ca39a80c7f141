v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=IREF}
C {ipin.sym} -200 -140 0 0 {name=p4 lab=TRIM4}
C {ipin.sym} -200 -120 0 0 {name=p5 lab=TRIM3}
C {ipin.sym} -200 -100 0 0 {name=p6 lab=TRIM2}
C {ipin.sym} -200 -80 0 0 {name=p7 lab=TRIM1}
C {ipin.sym} -200 -60 0 0 {name=p8 lab=TRIM0}
C {iopin.sym} -200 -40 0 0 {name=p9 lab=NBIAS}
C {iopin.sym} -200 -20 0 0 {name=p10 lab=NCAS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MD l=5u w=133u ng=133 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 120 -30 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VDDA}
T {7.5 nA a finger at 1 uA} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MF l=5u w=117u ng=117 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=refd}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDDA}
T {fixed 0.88 of IREF} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=ML0 l=5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l9 lab=leg0}
C {lab_pin.sym} 680 0 0 0 {name=l10 lab=IREF}
C {lab_pin.sym} 720 -30 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 720 0 0 1 {name=l12 lab=VDDA}
T {1 x 0.75%} 640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MW0 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l13 lab=leg0}
C {lab_pin.sym} 980 0 0 0 {name=l14 lab=TRIM0}
C {lab_pin.sym} 1020 30 0 1 {name=l15 lab=ref}
C {lab_pin.sym} 1020 0 0 1 {name=l16 lab=VSSA}
T {leg switch} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 220 0 0 {name=ML1 l=5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 250 0 1 {name=l17 lab=leg1}
C {lab_pin.sym} 80 220 0 0 {name=l18 lab=IREF}
C {lab_pin.sym} 120 190 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 120 220 0 1 {name=l20 lab=VDDA}
T {2 x 0.75%} 40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 220 0 0 {name=MW1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 190 0 1 {name=l21 lab=leg1}
C {lab_pin.sym} 380 220 0 0 {name=l22 lab=TRIM1}
C {lab_pin.sym} 420 250 0 1 {name=l23 lab=ref}
C {lab_pin.sym} 420 220 0 1 {name=l24 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 220 0 0 {name=ML2 l=5u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 250 0 1 {name=l25 lab=leg2}
C {lab_pin.sym} 680 220 0 0 {name=l26 lab=IREF}
C {lab_pin.sym} 720 190 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 720 220 0 1 {name=l28 lab=VDDA}
T {4 x 0.75%} 640 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 220 0 0 {name=MW2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 190 0 1 {name=l29 lab=leg2}
C {lab_pin.sym} 980 220 0 0 {name=l30 lab=TRIM2}
C {lab_pin.sym} 1020 250 0 1 {name=l31 lab=ref}
C {lab_pin.sym} 1020 220 0 1 {name=l32 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 440 0 0 {name=ML3 l=5u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 470 0 1 {name=l33 lab=leg3}
C {lab_pin.sym} 80 440 0 0 {name=l34 lab=IREF}
C {lab_pin.sym} 120 410 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 120 440 0 1 {name=l36 lab=VDDA}
T {8 x 0.75%} 40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 440 0 0 {name=MW3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 410 0 1 {name=l37 lab=leg3}
C {lab_pin.sym} 380 440 0 0 {name=l38 lab=TRIM3}
C {lab_pin.sym} 420 470 0 1 {name=l39 lab=ref}
C {lab_pin.sym} 420 440 0 1 {name=l40 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 440 0 0 {name=ML4 l=5u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 470 0 1 {name=l41 lab=leg4}
C {lab_pin.sym} 680 440 0 0 {name=l42 lab=IREF}
C {lab_pin.sym} 720 410 0 1 {name=l43 lab=VDDA}
C {lab_pin.sym} 720 440 0 1 {name=l44 lab=VDDA}
T {16 x 0.75%} 640 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 440 0 0 {name=MW4 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 410 0 1 {name=l45 lab=leg4}
C {lab_pin.sym} 980 440 0 0 {name=l46 lab=TRIM4}
C {lab_pin.sym} 1020 470 0 1 {name=l47 lab=ref}
C {lab_pin.sym} 1020 440 0 1 {name=l48 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 660 0 0 {name=MK l=5u w=40u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 690 0 1 {name=l49 lab=NCAS}
C {lab_pin.sym} 80 660 0 0 {name=l50 lab=IREF}
C {lab_pin.sym} 120 630 0 1 {name=l51 lab=VDDA}
C {lab_pin.sym} 120 660 0 1 {name=l52 lab=VDDA}
T {0.3 uA for the cascode bias} 40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 660 0 0 {name=MB1 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l53 lab=NCAS}
C {lab_pin.sym} 380 660 0 0 {name=l54 lab=NCAS}
C {lab_pin.sym} 420 690 0 1 {name=l55 lab=mb1}
C {lab_pin.sym} 420 660 0 1 {name=l56 lab=VSSA}
T {diode pair, sets the sinks' drains about 60 mV above their saturation} 340 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 660 0 0 {name=MB2 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 630 0 1 {name=l57 lab=mb1}
C {lab_pin.sym} 680 660 0 0 {name=l58 lab=NCAS}
C {lab_pin.sym} 720 690 0 1 {name=l59 lab=mb2}
C {lab_pin.sym} 720 660 0 1 {name=l60 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 660 0 0 {name=MB3 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 630 0 1 {name=l61 lab=mb2}
C {lab_pin.sym} 980 660 0 0 {name=l62 lab=NBIAS}
C {lab_pin.sym} 1020 690 0 1 {name=l63 lab=mb3}
C {lab_pin.sym} 1020 660 0 1 {name=l64 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 880 0 0 {name=MB4 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 850 0 1 {name=l65 lab=mb3}
C {lab_pin.sym} 80 880 0 0 {name=l66 lab=NBIAS}
C {lab_pin.sym} 120 910 0 1 {name=l67 lab=mb4}
C {lab_pin.sym} 120 880 0 1 {name=l68 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 880 0 0 {name=MB5 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 850 0 1 {name=l69 lab=mb4}
C {lab_pin.sym} 380 880 0 0 {name=l70 lab=NBIAS}
C {lab_pin.sym} 420 910 0 1 {name=l71 lab=mb5}
C {lab_pin.sym} 420 880 0 1 {name=l72 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 880 0 0 {name=MB6 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 850 0 1 {name=l73 lab=mb5}
C {lab_pin.sym} 680 880 0 0 {name=l74 lab=NBIAS}
C {lab_pin.sym} 720 910 0 1 {name=l75 lab=mb6}
C {lab_pin.sym} 720 880 0 1 {name=l76 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 880 0 0 {name=MN1 l=10u w=8.667u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 850 0 1 {name=l77 lab=ref}
C {lab_pin.sym} 980 880 0 0 {name=l78 lab=NBIAS}
C {lab_pin.sym} 1020 910 0 1 {name=l79 lab=mn1}
C {lab_pin.sym} 1020 880 0 1 {name=l80 lab=VSSA}
T {reference stack, nine 0.963 um fingers of ten: 3.32 to a sink, puts the untrimmed path mid-window} 940 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1100 0 0 {name=MN2 l=10u w=8.667u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1070 0 1 {name=l81 lab=mn1}
C {lab_pin.sym} 80 1100 0 0 {name=l82 lab=NBIAS}
C {lab_pin.sym} 120 1130 0 1 {name=l83 lab=mn2}
C {lab_pin.sym} 120 1100 0 1 {name=l84 lab=VSSA}
T {strong inversion, drain held as the sinks} 40 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=MN3 l=10u w=8.667u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1070 0 1 {name=l85 lab=mn2}
C {lab_pin.sym} 380 1100 0 0 {name=l86 lab=NBIAS}
C {lab_pin.sym} 420 1130 0 1 {name=l87 lab=mn3}
C {lab_pin.sym} 420 1100 0 1 {name=l88 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1100 0 0 {name=MN4 l=10u w=8.667u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1070 0 1 {name=l89 lab=mn3}
C {lab_pin.sym} 680 1100 0 0 {name=l90 lab=NBIAS}
C {lab_pin.sym} 720 1130 0 1 {name=l91 lab=mn4}
C {lab_pin.sym} 720 1100 0 1 {name=l92 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1100 0 0 {name=MN5 l=10u w=8.667u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 1 {name=l93 lab=mn4}
C {lab_pin.sym} 980 1100 0 0 {name=l94 lab=NBIAS}
C {lab_pin.sym} 1020 1130 0 1 {name=l95 lab=VSSA}
C {lab_pin.sym} 1020 1100 0 1 {name=l96 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1320 0 0 {name=MC l=1u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1290 0 1 {name=l97 lab=refd}
C {lab_pin.sym} 80 1320 0 0 {name=l98 lab=NCAS}
C {lab_pin.sym} 120 1350 0 1 {name=l99 lab=ref}
C {lab_pin.sym} 120 1320 0 1 {name=l100 lab=VSSA}
T {cascode at the sink cascode density} 40 1370 0 0 0.2 0.2 {}
T {on NBIAS at about half its saturation current, so NCAS follows the stacks} 640 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1320 0 0 {name=MB7 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1290 0 1 {name=l401 lab=mb6}
C {lab_pin.sym} 380 1320 0 0 {name=l402 lab=NBIAS}
C {lab_pin.sym} 420 1350 0 1 {name=l403 lab=VSSA}
C {lab_pin.sym} 420 1320 0 1 {name=l404 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1320 0 0 {name=MLS l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1290 0 1 {name=l405 lab=refd}
C {lab_pin.sym} 680 1320 0 0 {name=l406 lab=refd}
C {lab_pin.sym} 720 1350 0 1 {name=l407 lab=NBIAS}
C {lab_pin.sym} 720 1320 0 1 {name=l408 lab=VSSA}
T {level shift: the cascode's drain sits a Vgs above NBIAS} 640 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1320 0 0 {name=MND1 l=10u w=0.963u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1290 0 1 {name=l409 lab=NBIAS}
C {lab_pin.sym} 980 1320 0 0 {name=l410 lab=NBIAS}
C {lab_pin.sym} 1020 1350 0 1 {name=l411 lab=nd1}
C {lab_pin.sym} 1020 1320 0 1 {name=l412 lab=VSSA}
T {tenth finger of the reference as a plain diode, carries the level shift current} 940 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1540 0 0 {name=MND2 l=10u w=0.963u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1510 0 1 {name=l413 lab=nd1}
C {lab_pin.sym} 80 1540 0 0 {name=l414 lab=NBIAS}
C {lab_pin.sym} 120 1570 0 1 {name=l415 lab=nd2}
C {lab_pin.sym} 120 1540 0 1 {name=l416 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1540 0 0 {name=MND3 l=10u w=0.963u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1510 0 1 {name=l417 lab=nd2}
C {lab_pin.sym} 380 1540 0 0 {name=l418 lab=NBIAS}
C {lab_pin.sym} 420 1570 0 1 {name=l419 lab=nd3}
C {lab_pin.sym} 420 1540 0 1 {name=l420 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1540 0 0 {name=MND4 l=10u w=0.963u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1510 0 1 {name=l421 lab=nd3}
C {lab_pin.sym} 680 1540 0 0 {name=l422 lab=NBIAS}
C {lab_pin.sym} 720 1570 0 1 {name=l423 lab=nd4}
C {lab_pin.sym} 720 1540 0 1 {name=l424 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1540 0 0 {name=MND5 l=10u w=0.963u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1510 0 1 {name=l425 lab=nd4}
C {lab_pin.sym} 980 1540 0 0 {name=l426 lab=NBIAS}
C {lab_pin.sym} 1020 1570 0 1 {name=l427 lab=VSSA}
C {lab_pin.sym} 1020 1540 0 1 {name=l428 lab=VSSA}
