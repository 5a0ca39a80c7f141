v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=VDDD}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=VSSD}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=CA0 model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} 100 30 0 0 {name=l2 lab=VSSA}
T {2.5 pF each, 10 pF on VDDA} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CA1 model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=VDDA}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=CA2 model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l5 lab=VDDA}
C {lab_pin.sym} 700 30 0 0 {name=l6 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CA3 model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l7 lab=VDDA}
C {lab_pin.sym} 1000 30 0 0 {name=l8 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 100 220 0 0 {name=CD0 model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 190 0 0 {name=l9 lab=VDDD}
C {lab_pin.sym} 100 250 0 0 {name=l10 lab=VSSD}
T {10 pF on VDDD, over the latches} 40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 220 0 0 {name=CD1 model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 190 0 0 {name=l11 lab=VDDD}
C {lab_pin.sym} 400 250 0 0 {name=l12 lab=VSSD}
C {sg13g2_pr/cap_cmim.sym} 700 220 0 0 {name=CD2 model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 190 0 0 {name=l13 lab=VDDD}
C {lab_pin.sym} 700 250 0 0 {name=l14 lab=VSSD}
C {sg13g2_pr/cap_cmim.sym} 1000 220 0 0 {name=CD3 model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 190 0 0 {name=l15 lab=VDDD}
C {lab_pin.sym} 1000 250 0 0 {name=l16 lab=VSSD}
