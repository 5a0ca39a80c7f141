v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=VSSD}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=CLK}
C {opin.sym} -200 -140 0 0 {name=p4 lab=CLKD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=M1 l=4u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l1 lab=DELAYED}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 120 -30 0 1 {name=l3 lab=VDDD}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VDDD}
T {slow pull-up, sets the CLKD fall} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=6.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=DELAYED}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSSD}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSSD}
T {slow pull-down, t_d near 15 ns} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l9 lab=DELAYED}
C {lab_pin.sym} 700 30 0 0 {name=l10 lab=VSSD}
T {delay capacitor, 0.1 pF} 640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M3 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=SQUARED}
C {lab_pin.sym} 980 0 0 0 {name=l12 lab=DELAYED}
C {lab_pin.sym} 1020 -30 0 1 {name=l13 lab=VDDD}
C {lab_pin.sym} 1020 0 0 1 {name=l14 lab=VDDD}
T {long, low crowbar on the slow ramp} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 220 0 0 {name=M4 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 190 0 1 {name=l15 lab=SQUARED}
C {lab_pin.sym} 80 220 0 0 {name=l16 lab=DELAYED}
C {lab_pin.sym} 120 250 0 1 {name=l17 lab=VSSD}
C {lab_pin.sym} 120 220 0 1 {name=l18 lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 220 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 250 0 1 {name=l19 lab=PREDRIVE}
C {lab_pin.sym} 380 220 0 0 {name=l20 lab=SQUARED}
C {lab_pin.sym} 420 190 0 1 {name=l21 lab=VDDD}
C {lab_pin.sym} 420 220 0 1 {name=l22 lab=VDDD}
T {taper to the driver} 340 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 220 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 190 0 1 {name=l23 lab=PREDRIVE}
C {lab_pin.sym} 680 220 0 0 {name=l24 lab=SQUARED}
C {lab_pin.sym} 720 250 0 1 {name=l25 lab=VSSD}
C {lab_pin.sym} 720 220 0 1 {name=l26 lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 220 0 0 {name=M7 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 250 0 1 {name=l27 lab=CLKD}
C {lab_pin.sym} 980 220 0 0 {name=l28 lab=PREDRIVE}
C {lab_pin.sym} 1020 190 0 1 {name=l29 lab=VDDD}
C {lab_pin.sym} 1020 220 0 1 {name=l30 lab=VDDD}
T {0.5 pF edges under 1 ns} 940 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 440 0 0 {name=M8 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 410 0 1 {name=l31 lab=CLKD}
C {lab_pin.sym} 80 440 0 0 {name=l32 lab=PREDRIVE}
C {lab_pin.sym} 120 470 0 1 {name=l33 lab=VSSD}
C {lab_pin.sym} 120 440 0 1 {name=l34 lab=VSSD}
T {The delay comes from long-channel devices into a MIM capacitor. An rppd RC here} -200 -300 0 0 0.3 0.3 {}
T {stalled the whole-DAC transients with a timestep too small at clock edges.} -200 -330 0 0 0.3 0.3 {}
