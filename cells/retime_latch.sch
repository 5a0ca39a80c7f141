v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=VSSD}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=D}
C {ipin.sym} -300 -120 0 0 {name=p4 lab=CLKD}
C {opin.sym} -300 -80 0 0 {name=p5 lab=SWP}
C {opin.sym} -300 -60 0 0 {name=p6 lab=SWN}
T {data inverter} -150 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -250 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -220 0 0 {name=l1 lab=DB}
C {lab_pin.sym} -120 -250 0 0 {name=l2 lab=D}
C {lab_pin.sym} -80 -280 0 0 {name=l3 lab=VDDD}
C {lab_pin.sym} -80 -250 0 0 {name=l4 lab=VDDD}
T {minimum, two gate loads} -50 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -150 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -180 0 0 {name=l5 lab=DB}
C {lab_pin.sym} -120 -150 0 0 {name=l6 lab=D}
C {lab_pin.sym} -80 -120 0 0 {name=l7 lab=VSSD}
C {lab_pin.sym} -80 -150 0 0 {name=l8 lab=VSSD}
T {SWP = not (D and CLKD or SWN)} 150 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -270 0 0 {name=l9 lab=SWP_UP}
C {lab_pin.sym} 180 -300 0 0 {name=l10 lab=D}
C {lab_pin.sym} 220 -330 0 0 {name=l11 lab=VDDD}
C {lab_pin.sym} 220 -300 0 0 {name=l12 lab=VDDD}
T {minimum, series pull-up} 250 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -300 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -270 0 0 {name=l13 lab=SWP_UP}
C {lab_pin.sym} 430 -300 0 0 {name=l14 lab=CLKD}
C {lab_pin.sym} 470 -330 0 0 {name=l15 lab=VDDD}
C {lab_pin.sym} 470 -300 0 0 {name=l16 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -150 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -120 0 0 {name=l17 lab=SWP}
C {lab_pin.sym} 180 -150 0 0 {name=l18 lab=SWN}
C {lab_pin.sym} 220 -180 0 0 {name=l19 lab=SWP_UP}
C {lab_pin.sym} 220 -150 0 0 {name=l20 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l21 lab=SWP}
C {lab_pin.sym} 180 0 0 0 {name=l22 lab=CLKD}
C {lab_pin.sym} 220 30 0 0 {name=l23 lab=SWP_DOWN}
C {lab_pin.sym} 220 0 0 0 {name=l24 lab=VSSD}
T {clock next to the output} 250 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 120 0 0 {name=l25 lab=SWP_DOWN}
C {lab_pin.sym} 180 150 0 0 {name=l26 lab=D}
C {lab_pin.sym} 220 180 0 0 {name=l27 lab=VSSD}
C {lab_pin.sym} 220 150 0 0 {name=l28 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 0 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -30 0 0 {name=l29 lab=SWP}
C {lab_pin.sym} 430 0 0 0 {name=l30 lab=SWN}
C {lab_pin.sym} 470 30 0 0 {name=l31 lab=VSSD}
C {lab_pin.sym} 470 0 0 0 {name=l32 lab=VSSD}
T {minimum, static hold} 500 -10 0 0 0.2 0.2 {}
T {SWN = not (DB and CLKD or SWP)} 850 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -270 0 0 {name=l33 lab=SWN_UP}
C {lab_pin.sym} 880 -300 0 0 {name=l34 lab=DB}
C {lab_pin.sym} 920 -330 0 0 {name=l35 lab=VDDD}
C {lab_pin.sym} 920 -300 0 0 {name=l36 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -300 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 -270 0 0 {name=l37 lab=SWN_UP}
C {lab_pin.sym} 1130 -300 0 0 {name=l38 lab=CLKD}
C {lab_pin.sym} 1170 -330 0 0 {name=l39 lab=VDDD}
C {lab_pin.sym} 1170 -300 0 0 {name=l40 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -150 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -120 0 0 {name=l41 lab=SWN}
C {lab_pin.sym} 880 -150 0 0 {name=l42 lab=SWP}
C {lab_pin.sym} 920 -180 0 0 {name=l43 lab=SWN_UP}
C {lab_pin.sym} 920 -150 0 0 {name=l44 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l45 lab=SWN}
C {lab_pin.sym} 880 0 0 0 {name=l46 lab=CLKD}
C {lab_pin.sym} 920 30 0 0 {name=l47 lab=SWN_DOWN}
C {lab_pin.sym} 920 0 0 0 {name=l48 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 120 0 0 {name=l49 lab=SWN_DOWN}
C {lab_pin.sym} 880 150 0 0 {name=l50 lab=DB}
C {lab_pin.sym} 920 180 0 0 {name=l51 lab=VSSD}
C {lab_pin.sym} 920 150 0 0 {name=l52 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 0 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 -30 0 0 {name=l53 lab=SWN}
C {lab_pin.sym} 1130 0 0 0 {name=l54 lab=SWP}
C {lab_pin.sym} 1170 30 0 0 {name=l55 lab=VSSD}
C {lab_pin.sym} 1170 0 0 0 {name=l56 lab=VSSD}
T {The rising output starts only after the falling one has turned its PMOS on,} 200 250 0 0 0.2 0.2 {}
T {and its two series PMOS make it slow. The outputs cross well below mid-rail.} 200 270 0 0 0.2 0.2 {}
