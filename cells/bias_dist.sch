v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VSSA}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=NBIAS}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=NCAS}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=IB0}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=IB1}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=IB2}
C {iopin.sym} -200 -80 0 0 {name=p7 lab=IB3}
C {iopin.sym} -200 -60 0 0 {name=p8 lab=IB4}
C {iopin.sym} -200 -40 0 0 {name=p9 lab=IB5}
C {iopin.sym} -200 -20 0 0 {name=p10 lab=IB6}
C {iopin.sym} -200 0 0 0 {name=p11 lab=IB7}
C {iopin.sym} -200 20 0 0 {name=p12 lab=IC0}
C {iopin.sym} -200 40 0 0 {name=p13 lab=IC1}
C {iopin.sym} -200 60 0 0 {name=p14 lab=IC2}
C {iopin.sym} -200 80 0 0 {name=p15 lab=IC3}
C {iopin.sym} -200 100 0 0 {name=p16 lab=IC4}
C {iopin.sym} -200 120 0 0 {name=p17 lab=IC5}
C {iopin.sym} -200 140 0 0 {name=p18 lab=IC6}
C {iopin.sym} -200 160 0 0 {name=p19 lab=IC7}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MB0_1 l=10u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=sink0}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=NBIAS}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=mb0_1}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VSSA}
T {3.2 uA, 1600 um2 for 0.11 % at slow} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MB0_2 l=10u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=mb0_1}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=NBIAS}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=mb0_2}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MB0_3 l=10u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l9 lab=mb0_2}
C {lab_pin.sym} 680 0 0 0 {name=l10 lab=NBIAS}
C {lab_pin.sym} 720 30 0 1 {name=l11 lab=mb0_3}
C {lab_pin.sym} 720 0 0 1 {name=l12 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MB0_4 l=10u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l13 lab=mb0_3}
C {lab_pin.sym} 980 0 0 0 {name=l14 lab=NBIAS}
C {lab_pin.sym} 1020 30 0 1 {name=l15 lab=mb0_4}
C {lab_pin.sym} 1020 0 0 1 {name=l16 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 220 0 0 {name=MB0_5 l=10u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 190 0 1 {name=l17 lab=mb0_4}
C {lab_pin.sym} 80 220 0 0 {name=l18 lab=NBIAS}
C {lab_pin.sym} 120 250 0 1 {name=l19 lab=VSSA}
C {lab_pin.sym} 120 220 0 1 {name=l20 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 220 0 0 {name=MK0 l=1u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 190 0 1 {name=l21 lab=IB0}
C {lab_pin.sym} 380 220 0 0 {name=l22 lab=NCAS}
C {lab_pin.sym} 420 250 0 1 {name=l23 lab=sink0}
C {lab_pin.sym} 420 220 0 1 {name=l24 lab=VSSA}
T {cascode holds the sink off the supply} 340 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 220 0 0 {name=MB1_1 l=10u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 190 0 1 {name=l25 lab=sink1}
C {lab_pin.sym} 680 220 0 0 {name=l26 lab=NBIAS}
C {lab_pin.sym} 720 250 0 1 {name=l27 lab=mb1_1}
C {lab_pin.sym} 720 220 0 1 {name=l28 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 220 0 0 {name=MB1_2 l=10u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 190 0 1 {name=l29 lab=mb1_1}
C {lab_pin.sym} 980 220 0 0 {name=l30 lab=NBIAS}
C {lab_pin.sym} 1020 250 0 1 {name=l31 lab=mb1_2}
C {lab_pin.sym} 1020 220 0 1 {name=l32 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 440 0 0 {name=MB1_3 l=10u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 410 0 1 {name=l33 lab=mb1_2}
C {lab_pin.sym} 80 440 0 0 {name=l34 lab=NBIAS}
C {lab_pin.sym} 120 470 0 1 {name=l35 lab=mb1_3}
C {lab_pin.sym} 120 440 0 1 {name=l36 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 440 0 0 {name=MB1_4 l=10u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 410 0 1 {name=l37 lab=mb1_3}
C {lab_pin.sym} 380 440 0 0 {name=l38 lab=NBIAS}
C {lab_pin.sym} 420 470 0 1 {name=l39 lab=mb1_4}
C {lab_pin.sym} 420 440 0 1 {name=l40 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 440 0 0 {name=MB1_5 l=10u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 410 0 1 {name=l41 lab=mb1_4}
C {lab_pin.sym} 680 440 0 0 {name=l42 lab=NBIAS}
C {lab_pin.sym} 720 470 0 1 {name=l43 lab=VSSA}
C {lab_pin.sym} 720 440 0 1 {name=l44 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 440 0 0 {name=MK1 l=1u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 410 0 1 {name=l45 lab=IB1}
C {lab_pin.sym} 980 440 0 0 {name=l46 lab=NCAS}
C {lab_pin.sym} 1020 470 0 1 {name=l47 lab=sink1}
C {lab_pin.sym} 1020 440 0 1 {name=l48 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 660 0 0 {name=MB2_1 l=10u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 630 0 1 {name=l49 lab=sink2}
C {lab_pin.sym} 80 660 0 0 {name=l50 lab=NBIAS}
C {lab_pin.sym} 120 690 0 1 {name=l51 lab=mb2_1}
C {lab_pin.sym} 120 660 0 1 {name=l52 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 660 0 0 {name=MB2_2 l=10u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l53 lab=mb2_1}
C {lab_pin.sym} 380 660 0 0 {name=l54 lab=NBIAS}
C {lab_pin.sym} 420 690 0 1 {name=l55 lab=mb2_2}
C {lab_pin.sym} 420 660 0 1 {name=l56 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 660 0 0 {name=MB2_3 l=10u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 630 0 1 {name=l57 lab=mb2_2}
C {lab_pin.sym} 680 660 0 0 {name=l58 lab=NBIAS}
C {lab_pin.sym} 720 690 0 1 {name=l59 lab=mb2_3}
C {lab_pin.sym} 720 660 0 1 {name=l60 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 660 0 0 {name=MB2_4 l=10u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 630 0 1 {name=l61 lab=mb2_3}
C {lab_pin.sym} 980 660 0 0 {name=l62 lab=NBIAS}
C {lab_pin.sym} 1020 690 0 1 {name=l63 lab=mb2_4}
C {lab_pin.sym} 1020 660 0 1 {name=l64 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 880 0 0 {name=MB2_5 l=10u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 850 0 1 {name=l65 lab=mb2_4}
C {lab_pin.sym} 80 880 0 0 {name=l66 lab=NBIAS}
C {lab_pin.sym} 120 910 0 1 {name=l67 lab=VSSA}
C {lab_pin.sym} 120 880 0 1 {name=l68 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 880 0 0 {name=MK2 l=1u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 850 0 1 {name=l69 lab=IB2}
C {lab_pin.sym} 380 880 0 0 {name=l70 lab=NCAS}
C {lab_pin.sym} 420 910 0 1 {name=l71 lab=sink2}
C {lab_pin.sym} 420 880 0 1 {name=l72 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 880 0 0 {name=MB3_1 l=10u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 850 0 1 {name=l73 lab=sink3}
C {lab_pin.sym} 680 880 0 0 {name=l74 lab=NBIAS}
C {lab_pin.sym} 720 910 0 1 {name=l75 lab=mb3_1}
C {lab_pin.sym} 720 880 0 1 {name=l76 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 880 0 0 {name=MB3_2 l=10u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 850 0 1 {name=l77 lab=mb3_1}
C {lab_pin.sym} 980 880 0 0 {name=l78 lab=NBIAS}
C {lab_pin.sym} 1020 910 0 1 {name=l79 lab=mb3_2}
C {lab_pin.sym} 1020 880 0 1 {name=l80 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1100 0 0 {name=MB3_3 l=10u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1070 0 1 {name=l81 lab=mb3_2}
C {lab_pin.sym} 80 1100 0 0 {name=l82 lab=NBIAS}
C {lab_pin.sym} 120 1130 0 1 {name=l83 lab=mb3_3}
C {lab_pin.sym} 120 1100 0 1 {name=l84 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=MB3_4 l=10u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1070 0 1 {name=l85 lab=mb3_3}
C {lab_pin.sym} 380 1100 0 0 {name=l86 lab=NBIAS}
C {lab_pin.sym} 420 1130 0 1 {name=l87 lab=mb3_4}
C {lab_pin.sym} 420 1100 0 1 {name=l88 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1100 0 0 {name=MB3_5 l=10u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1070 0 1 {name=l89 lab=mb3_4}
C {lab_pin.sym} 680 1100 0 0 {name=l90 lab=NBIAS}
C {lab_pin.sym} 720 1130 0 1 {name=l91 lab=VSSA}
C {lab_pin.sym} 720 1100 0 1 {name=l92 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1100 0 0 {name=MK3 l=1u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 1 {name=l93 lab=IB3}
C {lab_pin.sym} 980 1100 0 0 {name=l94 lab=NCAS}
C {lab_pin.sym} 1020 1130 0 1 {name=l95 lab=sink3}
C {lab_pin.sym} 1020 1100 0 1 {name=l96 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1320 0 0 {name=MB4_1 l=10u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1290 0 1 {name=l97 lab=sink4}
C {lab_pin.sym} 80 1320 0 0 {name=l98 lab=NBIAS}
C {lab_pin.sym} 120 1350 0 1 {name=l99 lab=mb4_1}
C {lab_pin.sym} 120 1320 0 1 {name=l100 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1320 0 0 {name=MB4_2 l=10u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1290 0 1 {name=l101 lab=mb4_1}
C {lab_pin.sym} 380 1320 0 0 {name=l102 lab=NBIAS}
C {lab_pin.sym} 420 1350 0 1 {name=l103 lab=mb4_2}
C {lab_pin.sym} 420 1320 0 1 {name=l104 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1320 0 0 {name=MB4_3 l=10u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1290 0 1 {name=l105 lab=mb4_2}
C {lab_pin.sym} 680 1320 0 0 {name=l106 lab=NBIAS}
C {lab_pin.sym} 720 1350 0 1 {name=l107 lab=mb4_3}
C {lab_pin.sym} 720 1320 0 1 {name=l108 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1320 0 0 {name=MB4_4 l=10u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1290 0 1 {name=l109 lab=mb4_3}
C {lab_pin.sym} 980 1320 0 0 {name=l110 lab=NBIAS}
C {lab_pin.sym} 1020 1350 0 1 {name=l111 lab=mb4_4}
C {lab_pin.sym} 1020 1320 0 1 {name=l112 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1540 0 0 {name=MB4_5 l=10u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1510 0 1 {name=l113 lab=mb4_4}
C {lab_pin.sym} 80 1540 0 0 {name=l114 lab=NBIAS}
C {lab_pin.sym} 120 1570 0 1 {name=l115 lab=VSSA}
C {lab_pin.sym} 120 1540 0 1 {name=l116 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1540 0 0 {name=MK4 l=1u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1510 0 1 {name=l117 lab=IB4}
C {lab_pin.sym} 380 1540 0 0 {name=l118 lab=NCAS}
C {lab_pin.sym} 420 1570 0 1 {name=l119 lab=sink4}
C {lab_pin.sym} 420 1540 0 1 {name=l120 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1540 0 0 {name=MB5_1 l=10u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1510 0 1 {name=l121 lab=sink5}
C {lab_pin.sym} 680 1540 0 0 {name=l122 lab=NBIAS}
C {lab_pin.sym} 720 1570 0 1 {name=l123 lab=mb5_1}
C {lab_pin.sym} 720 1540 0 1 {name=l124 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1540 0 0 {name=MB5_2 l=10u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1510 0 1 {name=l125 lab=mb5_1}
C {lab_pin.sym} 980 1540 0 0 {name=l126 lab=NBIAS}
C {lab_pin.sym} 1020 1570 0 1 {name=l127 lab=mb5_2}
C {lab_pin.sym} 1020 1540 0 1 {name=l128 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1760 0 0 {name=MB5_3 l=10u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1730 0 1 {name=l129 lab=mb5_2}
C {lab_pin.sym} 80 1760 0 0 {name=l130 lab=NBIAS}
C {lab_pin.sym} 120 1790 0 1 {name=l131 lab=mb5_3}
C {lab_pin.sym} 120 1760 0 1 {name=l132 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1760 0 0 {name=MB5_4 l=10u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1730 0 1 {name=l133 lab=mb5_3}
C {lab_pin.sym} 380 1760 0 0 {name=l134 lab=NBIAS}
C {lab_pin.sym} 420 1790 0 1 {name=l135 lab=mb5_4}
C {lab_pin.sym} 420 1760 0 1 {name=l136 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1760 0 0 {name=MB5_5 l=10u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1730 0 1 {name=l137 lab=mb5_4}
C {lab_pin.sym} 680 1760 0 0 {name=l138 lab=NBIAS}
C {lab_pin.sym} 720 1790 0 1 {name=l139 lab=VSSA}
C {lab_pin.sym} 720 1760 0 1 {name=l140 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1760 0 0 {name=MK5 l=1u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1730 0 1 {name=l141 lab=IB5}
C {lab_pin.sym} 980 1760 0 0 {name=l142 lab=NCAS}
C {lab_pin.sym} 1020 1790 0 1 {name=l143 lab=sink5}
C {lab_pin.sym} 1020 1760 0 1 {name=l144 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1980 0 0 {name=MB6_1 l=10u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1950 0 1 {name=l145 lab=sink6}
C {lab_pin.sym} 80 1980 0 0 {name=l146 lab=NBIAS}
C {lab_pin.sym} 120 2010 0 1 {name=l147 lab=mb6_1}
C {lab_pin.sym} 120 1980 0 1 {name=l148 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1980 0 0 {name=MB6_2 l=10u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1950 0 1 {name=l149 lab=mb6_1}
C {lab_pin.sym} 380 1980 0 0 {name=l150 lab=NBIAS}
C {lab_pin.sym} 420 2010 0 1 {name=l151 lab=mb6_2}
C {lab_pin.sym} 420 1980 0 1 {name=l152 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1980 0 0 {name=MB6_3 l=10u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1950 0 1 {name=l153 lab=mb6_2}
C {lab_pin.sym} 680 1980 0 0 {name=l154 lab=NBIAS}
C {lab_pin.sym} 720 2010 0 1 {name=l155 lab=mb6_3}
C {lab_pin.sym} 720 1980 0 1 {name=l156 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1980 0 0 {name=MB6_4 l=10u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1950 0 1 {name=l157 lab=mb6_3}
C {lab_pin.sym} 980 1980 0 0 {name=l158 lab=NBIAS}
C {lab_pin.sym} 1020 2010 0 1 {name=l159 lab=mb6_4}
C {lab_pin.sym} 1020 1980 0 1 {name=l160 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2200 0 0 {name=MB6_5 l=10u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2170 0 1 {name=l161 lab=mb6_4}
C {lab_pin.sym} 80 2200 0 0 {name=l162 lab=NBIAS}
C {lab_pin.sym} 120 2230 0 1 {name=l163 lab=VSSA}
C {lab_pin.sym} 120 2200 0 1 {name=l164 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2200 0 0 {name=MK6 l=1u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2170 0 1 {name=l165 lab=IB6}
C {lab_pin.sym} 380 2200 0 0 {name=l166 lab=NCAS}
C {lab_pin.sym} 420 2230 0 1 {name=l167 lab=sink6}
C {lab_pin.sym} 420 2200 0 1 {name=l168 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2200 0 0 {name=MB7_1 l=10u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2170 0 1 {name=l169 lab=sink7}
C {lab_pin.sym} 680 2200 0 0 {name=l170 lab=NBIAS}
C {lab_pin.sym} 720 2230 0 1 {name=l171 lab=mb7_1}
C {lab_pin.sym} 720 2200 0 1 {name=l172 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2200 0 0 {name=MB7_2 l=10u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2170 0 1 {name=l173 lab=mb7_1}
C {lab_pin.sym} 980 2200 0 0 {name=l174 lab=NBIAS}
C {lab_pin.sym} 1020 2230 0 1 {name=l175 lab=mb7_2}
C {lab_pin.sym} 1020 2200 0 1 {name=l176 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2420 0 0 {name=MB7_3 l=10u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2390 0 1 {name=l177 lab=mb7_2}
C {lab_pin.sym} 80 2420 0 0 {name=l178 lab=NBIAS}
C {lab_pin.sym} 120 2450 0 1 {name=l179 lab=mb7_3}
C {lab_pin.sym} 120 2420 0 1 {name=l180 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2420 0 0 {name=MB7_4 l=10u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2390 0 1 {name=l181 lab=mb7_3}
C {lab_pin.sym} 380 2420 0 0 {name=l182 lab=NBIAS}
C {lab_pin.sym} 420 2450 0 1 {name=l183 lab=mb7_4}
C {lab_pin.sym} 420 2420 0 1 {name=l184 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2420 0 0 {name=MB7_5 l=10u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2390 0 1 {name=l185 lab=mb7_4}
C {lab_pin.sym} 680 2420 0 0 {name=l186 lab=NBIAS}
C {lab_pin.sym} 720 2450 0 1 {name=l187 lab=VSSA}
C {lab_pin.sym} 720 2420 0 1 {name=l188 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2420 0 0 {name=MK7 l=1u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2390 0 1 {name=l189 lab=IB7}
C {lab_pin.sym} 980 2420 0 0 {name=l190 lab=NCAS}
C {lab_pin.sym} 1020 2450 0 1 {name=l191 lab=sink7}
C {lab_pin.sym} 1020 2420 0 1 {name=l192 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2640 0 0 {name=MC0_1 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2610 0 1 {name=l193 lab=IC0}
C {lab_pin.sym} 80 2640 0 0 {name=l194 lab=NBIAS}
C {lab_pin.sym} 120 2670 0 1 {name=l195 lab=mc0_1}
C {lab_pin.sym} 120 2640 0 1 {name=l196 lab=VSSA}
T {0.5 uA for the VC diode} 40 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2640 0 0 {name=MC0_2 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2610 0 1 {name=l197 lab=mc0_1}
C {lab_pin.sym} 380 2640 0 0 {name=l198 lab=NBIAS}
C {lab_pin.sym} 420 2670 0 1 {name=l199 lab=mc0_2}
C {lab_pin.sym} 420 2640 0 1 {name=l200 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2640 0 0 {name=MC0_3 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2610 0 1 {name=l201 lab=mc0_2}
C {lab_pin.sym} 680 2640 0 0 {name=l202 lab=NBIAS}
C {lab_pin.sym} 720 2670 0 1 {name=l203 lab=mc0_3}
C {lab_pin.sym} 720 2640 0 1 {name=l204 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2640 0 0 {name=MC0_4 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2610 0 1 {name=l205 lab=mc0_3}
C {lab_pin.sym} 980 2640 0 0 {name=l206 lab=NBIAS}
C {lab_pin.sym} 1020 2670 0 1 {name=l207 lab=mc0_4}
C {lab_pin.sym} 1020 2640 0 1 {name=l208 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2860 0 0 {name=MC0_5 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2830 0 1 {name=l209 lab=mc0_4}
C {lab_pin.sym} 80 2860 0 0 {name=l210 lab=NBIAS}
C {lab_pin.sym} 120 2890 0 1 {name=l211 lab=VSSA}
C {lab_pin.sym} 120 2860 0 1 {name=l212 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2860 0 0 {name=MC1_1 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2830 0 1 {name=l213 lab=IC1}
C {lab_pin.sym} 380 2860 0 0 {name=l214 lab=NBIAS}
C {lab_pin.sym} 420 2890 0 1 {name=l215 lab=mc1_1}
C {lab_pin.sym} 420 2860 0 1 {name=l216 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2860 0 0 {name=MC1_2 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2830 0 1 {name=l217 lab=mc1_1}
C {lab_pin.sym} 680 2860 0 0 {name=l218 lab=NBIAS}
C {lab_pin.sym} 720 2890 0 1 {name=l219 lab=mc1_2}
C {lab_pin.sym} 720 2860 0 1 {name=l220 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2860 0 0 {name=MC1_3 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2830 0 1 {name=l221 lab=mc1_2}
C {lab_pin.sym} 980 2860 0 0 {name=l222 lab=NBIAS}
C {lab_pin.sym} 1020 2890 0 1 {name=l223 lab=mc1_3}
C {lab_pin.sym} 1020 2860 0 1 {name=l224 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3080 0 0 {name=MC1_4 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3050 0 1 {name=l225 lab=mc1_3}
C {lab_pin.sym} 80 3080 0 0 {name=l226 lab=NBIAS}
C {lab_pin.sym} 120 3110 0 1 {name=l227 lab=mc1_4}
C {lab_pin.sym} 120 3080 0 1 {name=l228 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3080 0 0 {name=MC1_5 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3050 0 1 {name=l229 lab=mc1_4}
C {lab_pin.sym} 380 3080 0 0 {name=l230 lab=NBIAS}
C {lab_pin.sym} 420 3110 0 1 {name=l231 lab=VSSA}
C {lab_pin.sym} 420 3080 0 1 {name=l232 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3080 0 0 {name=MC2_1 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 3050 0 1 {name=l233 lab=IC2}
C {lab_pin.sym} 680 3080 0 0 {name=l234 lab=NBIAS}
C {lab_pin.sym} 720 3110 0 1 {name=l235 lab=mc2_1}
C {lab_pin.sym} 720 3080 0 1 {name=l236 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3080 0 0 {name=MC2_2 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3050 0 1 {name=l237 lab=mc2_1}
C {lab_pin.sym} 980 3080 0 0 {name=l238 lab=NBIAS}
C {lab_pin.sym} 1020 3110 0 1 {name=l239 lab=mc2_2}
C {lab_pin.sym} 1020 3080 0 1 {name=l240 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3300 0 0 {name=MC2_3 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3270 0 1 {name=l241 lab=mc2_2}
C {lab_pin.sym} 80 3300 0 0 {name=l242 lab=NBIAS}
C {lab_pin.sym} 120 3330 0 1 {name=l243 lab=mc2_3}
C {lab_pin.sym} 120 3300 0 1 {name=l244 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3300 0 0 {name=MC2_4 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3270 0 1 {name=l245 lab=mc2_3}
C {lab_pin.sym} 380 3300 0 0 {name=l246 lab=NBIAS}
C {lab_pin.sym} 420 3330 0 1 {name=l247 lab=mc2_4}
C {lab_pin.sym} 420 3300 0 1 {name=l248 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3300 0 0 {name=MC2_5 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 3270 0 1 {name=l249 lab=mc2_4}
C {lab_pin.sym} 680 3300 0 0 {name=l250 lab=NBIAS}
C {lab_pin.sym} 720 3330 0 1 {name=l251 lab=VSSA}
C {lab_pin.sym} 720 3300 0 1 {name=l252 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3300 0 0 {name=MC3_1 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3270 0 1 {name=l253 lab=IC3}
C {lab_pin.sym} 980 3300 0 0 {name=l254 lab=NBIAS}
C {lab_pin.sym} 1020 3330 0 1 {name=l255 lab=mc3_1}
C {lab_pin.sym} 1020 3300 0 1 {name=l256 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3520 0 0 {name=MC3_2 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3490 0 1 {name=l257 lab=mc3_1}
C {lab_pin.sym} 80 3520 0 0 {name=l258 lab=NBIAS}
C {lab_pin.sym} 120 3550 0 1 {name=l259 lab=mc3_2}
C {lab_pin.sym} 120 3520 0 1 {name=l260 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3520 0 0 {name=MC3_3 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3490 0 1 {name=l261 lab=mc3_2}
C {lab_pin.sym} 380 3520 0 0 {name=l262 lab=NBIAS}
C {lab_pin.sym} 420 3550 0 1 {name=l263 lab=mc3_3}
C {lab_pin.sym} 420 3520 0 1 {name=l264 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3520 0 0 {name=MC3_4 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 3490 0 1 {name=l265 lab=mc3_3}
C {lab_pin.sym} 680 3520 0 0 {name=l266 lab=NBIAS}
C {lab_pin.sym} 720 3550 0 1 {name=l267 lab=mc3_4}
C {lab_pin.sym} 720 3520 0 1 {name=l268 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3520 0 0 {name=MC3_5 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3490 0 1 {name=l269 lab=mc3_4}
C {lab_pin.sym} 980 3520 0 0 {name=l270 lab=NBIAS}
C {lab_pin.sym} 1020 3550 0 1 {name=l271 lab=VSSA}
C {lab_pin.sym} 1020 3520 0 1 {name=l272 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3740 0 0 {name=MC4_1 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3710 0 1 {name=l273 lab=IC4}
C {lab_pin.sym} 80 3740 0 0 {name=l274 lab=NBIAS}
C {lab_pin.sym} 120 3770 0 1 {name=l275 lab=mc4_1}
C {lab_pin.sym} 120 3740 0 1 {name=l276 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3740 0 0 {name=MC4_2 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3710 0 1 {name=l277 lab=mc4_1}
C {lab_pin.sym} 380 3740 0 0 {name=l278 lab=NBIAS}
C {lab_pin.sym} 420 3770 0 1 {name=l279 lab=mc4_2}
C {lab_pin.sym} 420 3740 0 1 {name=l280 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3740 0 0 {name=MC4_3 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 3710 0 1 {name=l281 lab=mc4_2}
C {lab_pin.sym} 680 3740 0 0 {name=l282 lab=NBIAS}
C {lab_pin.sym} 720 3770 0 1 {name=l283 lab=mc4_3}
C {lab_pin.sym} 720 3740 0 1 {name=l284 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3740 0 0 {name=MC4_4 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3710 0 1 {name=l285 lab=mc4_3}
C {lab_pin.sym} 980 3740 0 0 {name=l286 lab=NBIAS}
C {lab_pin.sym} 1020 3770 0 1 {name=l287 lab=mc4_4}
C {lab_pin.sym} 1020 3740 0 1 {name=l288 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3960 0 0 {name=MC4_5 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3930 0 1 {name=l289 lab=mc4_4}
C {lab_pin.sym} 80 3960 0 0 {name=l290 lab=NBIAS}
C {lab_pin.sym} 120 3990 0 1 {name=l291 lab=VSSA}
C {lab_pin.sym} 120 3960 0 1 {name=l292 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3960 0 0 {name=MC5_1 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3930 0 1 {name=l293 lab=IC5}
C {lab_pin.sym} 380 3960 0 0 {name=l294 lab=NBIAS}
C {lab_pin.sym} 420 3990 0 1 {name=l295 lab=mc5_1}
C {lab_pin.sym} 420 3960 0 1 {name=l296 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3960 0 0 {name=MC5_2 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 3930 0 1 {name=l297 lab=mc5_1}
C {lab_pin.sym} 680 3960 0 0 {name=l298 lab=NBIAS}
C {lab_pin.sym} 720 3990 0 1 {name=l299 lab=mc5_2}
C {lab_pin.sym} 720 3960 0 1 {name=l300 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3960 0 0 {name=MC5_3 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3930 0 1 {name=l301 lab=mc5_2}
C {lab_pin.sym} 980 3960 0 0 {name=l302 lab=NBIAS}
C {lab_pin.sym} 1020 3990 0 1 {name=l303 lab=mc5_3}
C {lab_pin.sym} 1020 3960 0 1 {name=l304 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 4180 0 0 {name=MC5_4 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 4150 0 1 {name=l305 lab=mc5_3}
C {lab_pin.sym} 80 4180 0 0 {name=l306 lab=NBIAS}
C {lab_pin.sym} 120 4210 0 1 {name=l307 lab=mc5_4}
C {lab_pin.sym} 120 4180 0 1 {name=l308 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4180 0 0 {name=MC5_5 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 4150 0 1 {name=l309 lab=mc5_4}
C {lab_pin.sym} 380 4180 0 0 {name=l310 lab=NBIAS}
C {lab_pin.sym} 420 4210 0 1 {name=l311 lab=VSSA}
C {lab_pin.sym} 420 4180 0 1 {name=l312 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 4180 0 0 {name=MC6_1 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 4150 0 1 {name=l313 lab=IC6}
C {lab_pin.sym} 680 4180 0 0 {name=l314 lab=NBIAS}
C {lab_pin.sym} 720 4210 0 1 {name=l315 lab=mc6_1}
C {lab_pin.sym} 720 4180 0 1 {name=l316 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 4180 0 0 {name=MC6_2 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 4150 0 1 {name=l317 lab=mc6_1}
C {lab_pin.sym} 980 4180 0 0 {name=l318 lab=NBIAS}
C {lab_pin.sym} 1020 4210 0 1 {name=l319 lab=mc6_2}
C {lab_pin.sym} 1020 4180 0 1 {name=l320 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 4400 0 0 {name=MC6_3 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 4370 0 1 {name=l321 lab=mc6_2}
C {lab_pin.sym} 80 4400 0 0 {name=l322 lab=NBIAS}
C {lab_pin.sym} 120 4430 0 1 {name=l323 lab=mc6_3}
C {lab_pin.sym} 120 4400 0 1 {name=l324 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4400 0 0 {name=MC6_4 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 4370 0 1 {name=l325 lab=mc6_3}
C {lab_pin.sym} 380 4400 0 0 {name=l326 lab=NBIAS}
C {lab_pin.sym} 420 4430 0 1 {name=l327 lab=mc6_4}
C {lab_pin.sym} 420 4400 0 1 {name=l328 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 4400 0 0 {name=MC6_5 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 4370 0 1 {name=l329 lab=mc6_4}
C {lab_pin.sym} 680 4400 0 0 {name=l330 lab=NBIAS}
C {lab_pin.sym} 720 4430 0 1 {name=l331 lab=VSSA}
C {lab_pin.sym} 720 4400 0 1 {name=l332 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 4400 0 0 {name=MC7_1 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 4370 0 1 {name=l333 lab=IC7}
C {lab_pin.sym} 980 4400 0 0 {name=l334 lab=NBIAS}
C {lab_pin.sym} 1020 4430 0 1 {name=l335 lab=mc7_1}
C {lab_pin.sym} 1020 4400 0 1 {name=l336 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 4620 0 0 {name=MC7_2 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 4590 0 1 {name=l337 lab=mc7_1}
C {lab_pin.sym} 80 4620 0 0 {name=l338 lab=NBIAS}
C {lab_pin.sym} 120 4650 0 1 {name=l339 lab=mc7_2}
C {lab_pin.sym} 120 4620 0 1 {name=l340 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4620 0 0 {name=MC7_3 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 4590 0 1 {name=l341 lab=mc7_2}
C {lab_pin.sym} 380 4620 0 0 {name=l342 lab=NBIAS}
C {lab_pin.sym} 420 4650 0 1 {name=l343 lab=mc7_3}
C {lab_pin.sym} 420 4620 0 1 {name=l344 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 4620 0 0 {name=MC7_4 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 4590 0 1 {name=l345 lab=mc7_3}
C {lab_pin.sym} 680 4620 0 0 {name=l346 lab=NBIAS}
C {lab_pin.sym} 720 4650 0 1 {name=l347 lab=mc7_4}
C {lab_pin.sym} 720 4620 0 1 {name=l348 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 4620 0 0 {name=MC7_5 l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 4590 0 1 {name=l349 lab=mc7_4}
C {lab_pin.sym} 980 4620 0 0 {name=l350 lab=NBIAS}
C {lab_pin.sym} 1020 4650 0 1 {name=l351 lab=VSSA}
C {lab_pin.sym} 1020 4620 0 1 {name=l352 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 100 4840 0 0 {name=CN model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 4810 0 0 {name=l353 lab=NBIAS}
C {lab_pin.sym} 100 4870 0 0 {name=l354 lab=VSSA}
T {shared gate line held to VSSA} 40 4890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 4840 0 0 {name=CK model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 4810 0 0 {name=l355 lab=NCAS}
C {lab_pin.sym} 400 4870 0 0 {name=l356 lab=VSSA}
T {shared cascode line held to VSSA} 340 4890 0 0 0.2 0.2 {}
