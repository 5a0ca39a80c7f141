v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=OUT}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=VSSA}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=RA w=1e-6 l=11.34e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -30 0 0 {name=l1 lab=OUT}
C {lab_pin.sym} 100 30 0 0 {name=l2 lab=mid}
T {half, 3 kOhm} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RB w=1e-6 l=11.34e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=mid}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=VSSA}
T {halves of the two loads interleave ABBA} 340 50 0 0 0.2 0.2 {}
