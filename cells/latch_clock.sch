v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=VSSD}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=CLK}
C {opin.sym} -300 -120 0 0 {name=p4 lab=CLKD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -120 0 0 {name=l1 lab=RC_IN}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 -180 0 0 {name=l3 lab=VDDD}
C {lab_pin.sym} 20 -150 0 0 {name=l4 lab=VDDD}
T {input inverter, small against R} 50 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=RC_IN}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=VSSD}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=VSSD}
C {sg13g2_pr/rppd.sym} 250 -75 0 0 {name=R1 w=0.5e-6 l=48e-6 model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 -105 0 0 {name=l9 lab=RC_IN}
C {lab_pin.sym} 250 -45 0 0 {name=l10 lab=TAP1}
C {sg13g2_pr/rppd.sym} 370 -75 0 0 {name=R2 w=0.5e-6 l=48e-6 model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 370 -105 0 0 {name=l11 lab=TAP1}
C {lab_pin.sym} 370 -45 0 0 {name=l12 lab=TAP2}
C {sg13g2_pr/rppd.sym} 490 -75 0 0 {name=R3 w=0.5e-6 l=48e-6 model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 490 -105 0 0 {name=l13 lab=TAP2}
C {lab_pin.sym} 490 -45 0 0 {name=l14 lab=DELAYED}
T {three 25 kOhm segments} 250 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 100 0 0 {name=C1 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 70 0 0 {name=l15 lab=DELAYED}
C {lab_pin.sym} 250 130 0 0 {name=l16 lab=VSSD}
T {0.2 pF, RC near 15 ns} 280 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -150 0 0 {name=M3 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -120 0 0 {name=l17 lab=SQUARED}
C {lab_pin.sym} 740 -150 0 0 {name=l18 lab=DELAYED}
C {lab_pin.sym} 780 -180 0 0 {name=l19 lab=VDDD}
C {lab_pin.sym} 780 -150 0 0 {name=l20 lab=VDDD}
T {long, low crowbar on the slow ramp} 810 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 0 0 0 {name=M4 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l21 lab=SQUARED}
C {lab_pin.sym} 740 0 0 0 {name=l22 lab=DELAYED}
C {lab_pin.sym} 780 30 0 0 {name=l23 lab=VSSD}
C {lab_pin.sym} 780 0 0 0 {name=l24 lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -150 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -120 0 0 {name=l25 lab=PREDRIVE}
C {lab_pin.sym} 1040 -150 0 0 {name=l26 lab=SQUARED}
C {lab_pin.sym} 1080 -180 0 0 {name=l27 lab=VDDD}
C {lab_pin.sym} 1080 -150 0 0 {name=l28 lab=VDDD}
T {taper to the driver} 1110 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 0 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 0 {name=l29 lab=PREDRIVE}
C {lab_pin.sym} 1040 0 0 0 {name=l30 lab=SQUARED}
C {lab_pin.sym} 1080 30 0 0 {name=l31 lab=VSSD}
C {lab_pin.sym} 1080 0 0 0 {name=l32 lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -150 0 0 {name=M7 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -120 0 0 {name=l33 lab=CLKD}
C {lab_pin.sym} 1340 -150 0 0 {name=l34 lab=PREDRIVE}
C {lab_pin.sym} 1380 -180 0 0 {name=l35 lab=VDDD}
C {lab_pin.sym} 1380 -150 0 0 {name=l36 lab=VDDD}
T {0.5 pF edges under 1 ns} 1410 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 0 0 0 {name=M8 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 0 {name=l37 lab=CLKD}
C {lab_pin.sym} 1340 0 0 0 {name=l38 lab=PREDRIVE}
C {lab_pin.sym} 1380 30 0 0 {name=l39 lab=VSSD}
C {lab_pin.sym} 1380 0 0 0 {name=l40 lab=VSSD}
T {Body is tied to VSSD because the default sub! becomes a floating node} 250 180 0 0 0.2 0.2 {}
T {inside the subcircuit.} 250 200 0 0 0.2 0.2 {}
