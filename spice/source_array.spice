* source_array: 8x8 current-cell matrix with the binary cells at row 7, column 3

.subckt source_array VDDA VSSA OUTP OUTN VG00 VG01 VG10 VG11 VG20 VG21 VG30 VG31 VC00 VC01 VC10
+ VC11 VC20 VC21 VC30 VC31 SP0 SN0 SP1 SN1 SP2 SN2 SP3 SN3 SP4 SN4 SP5 SN5 SP6 SN6 SP7 SN7 SP8
+ SN8 SP9 SN9 SP10 SN10 SP11 SN11 SP12 SN12 SP13 SN13 SP14 SN14 SP15 SN15 SP16 SN16 SP17 SN17
+ SP18 SN18 SP19 SN19 SP20 SN20 SP21 SN21 SP22 SN22 SP23 SN23 SP24 SN24 SP25 SN25 SP26 SN26 SP27
+ SN27 SP28 SN28 SP29 SN29 SP30 SN30 SP31 SN31 SP32 SN32 SP33 SN33 SP34 SN34 SP35 SN35 SP36 SN36
+ SP37 SN37 SP38 SN38 SP39 SN39 SP40 SN40 SP41 SN41 SP42 SN42 SP43 SN43 SP44 SN44 SP45 SN45 SP46
+ SN46 SP47 SN47 SP48 SN48 SP49 SN49 SP50 SN50 SP51 SN51 SP52 SN52 SP53 SN53 SP54 SN54 SP55 SN55
+ SP56 SN56 SP57 SN57 SP58 SN58 SP59 SN59 SP60 SN60 SP61 SN61 SP62 SN62 BP0 BN0 BP1 BN1 BP2 BN2
+ BP3 BN3

* unary cells by physical position, row r and column c (xr<r>c<c>)
* each cell takes the switch nets of its unary index in the switching order (switching_order.txt)

* row 0
xr0c0 VDDA VG00 VC00 SP37 SN37 OUTP OUTN cell_unary
xr0c1 VDDA VG00 VC00 SP30 SN30 OUTP OUTN cell_unary
xr0c2 VDDA VG00 VC00 SP2 SN2 OUTP OUTN cell_unary
xr0c3 VDDA VG00 VC00 SP19 SN19 OUTP OUTN cell_unary
xr0c4 VDDA VG01 VC01 SP22 SN22 OUTP OUTN cell_unary
xr0c5 VDDA VG01 VC01 SP55 SN55 OUTP OUTN cell_unary
xr0c6 VDDA VG01 VC01 SP21 SN21 OUTP OUTN cell_unary
xr0c7 VDDA VG01 VC01 SP14 SN14 OUTP OUTN cell_unary

* row 1
xr1c0 VDDA VG00 VC00 SP26 SN26 OUTP OUTN cell_unary
xr1c1 VDDA VG00 VC00 SP61 SN61 OUTP OUTN cell_unary
xr1c2 VDDA VG00 VC00 SP17 SN17 OUTP OUTN cell_unary
xr1c3 VDDA VG00 VC00 SP47 SN47 OUTP OUTN cell_unary
xr1c4 VDDA VG01 VC01 SP15 SN15 OUTP OUTN cell_unary
xr1c5 VDDA VG01 VC01 SP60 SN60 OUTP OUTN cell_unary
xr1c6 VDDA VG01 VC01 SP58 SN58 OUTP OUTN cell_unary
xr1c7 VDDA VG01 VC01 SP8 SN8 OUTP OUTN cell_unary

* row 2
xr2c0 VDDA VG10 VC10 SP40 SN40 OUTP OUTN cell_unary
xr2c1 VDDA VG10 VC10 SP49 SN49 OUTP OUTN cell_unary
xr2c2 VDDA VG10 VC10 SP43 SN43 OUTP OUTN cell_unary
xr2c3 VDDA VG10 VC10 SP1 SN1 OUTP OUTN cell_unary
xr2c4 VDDA VG11 VC11 SP51 SN51 OUTP OUTN cell_unary
xr2c5 VDDA VG11 VC11 SP5 SN5 OUTP OUTN cell_unary
xr2c6 VDDA VG11 VC11 SP27 SN27 OUTP OUTN cell_unary
xr2c7 VDDA VG11 VC11 SP48 SN48 OUTP OUTN cell_unary

* row 3
xr3c0 VDDA VG10 VC10 SP52 SN52 OUTP OUTN cell_unary
xr3c1 VDDA VG10 VC10 SP7 SN7 OUTP OUTN cell_unary
xr3c2 VDDA VG10 VC10 SP3 SN3 OUTP OUTN cell_unary
xr3c3 VDDA VG10 VC10 SP62 SN62 OUTP OUTN cell_unary
xr3c4 VDDA VG11 VC11 SP35 SN35 OUTP OUTN cell_unary
xr3c5 VDDA VG11 VC11 SP24 SN24 OUTP OUTN cell_unary
xr3c6 VDDA VG11 VC11 SP13 SN13 OUTP OUTN cell_unary
xr3c7 VDDA VG11 VC11 SP46 SN46 OUTP OUTN cell_unary

* row 4
xr4c0 VDDA VG20 VC20 SP50 SN50 OUTP OUTN cell_unary
xr4c1 VDDA VG20 VC20 SP11 SN11 OUTP OUTN cell_unary
xr4c2 VDDA VG20 VC20 SP54 SN54 OUTP OUTN cell_unary
xr4c3 VDDA VG20 VC20 SP39 SN39 OUTP OUTN cell_unary
xr4c4 VDDA VG21 VC21 SP44 SN44 OUTP OUTN cell_unary
xr4c5 VDDA VG21 VC21 SP32 SN32 OUTP OUTN cell_unary
xr4c6 VDDA VG21 VC21 SP33 SN33 OUTP OUTN cell_unary
xr4c7 VDDA VG21 VC21 SP59 SN59 OUTP OUTN cell_unary

* row 5
xr5c0 VDDA VG20 VC20 SP16 SN16 OUTP OUTN cell_unary
xr5c1 VDDA VG20 VC20 SP36 SN36 OUTP OUTN cell_unary
xr5c2 VDDA VG20 VC20 SP6 SN6 OUTP OUTN cell_unary
xr5c3 VDDA VG20 VC20 SP25 SN25 OUTP OUTN cell_unary
xr5c4 VDDA VG21 VC21 SP10 SN10 OUTP OUTN cell_unary
xr5c5 VDDA VG21 VC21 SP12 SN12 OUTP OUTN cell_unary
xr5c6 VDDA VG21 VC21 SP42 SN42 OUTP OUTN cell_unary
xr5c7 VDDA VG21 VC21 SP0 SN0 OUTP OUTN cell_unary

* row 6
xr6c0 VDDA VG30 VC30 SP23 SN23 OUTP OUTN cell_unary
xr6c1 VDDA VG30 VC30 SP31 SN31 OUTP OUTN cell_unary
xr6c2 VDDA VG30 VC30 SP34 SN34 OUTP OUTN cell_unary
xr6c3 VDDA VG30 VC30 SP45 SN45 OUTP OUTN cell_unary
xr6c4 VDDA VG31 VC31 SP18 SN18 OUTP OUTN cell_unary
xr6c5 VDDA VG31 VC31 SP28 SN28 OUTP OUTN cell_unary
xr6c6 VDDA VG31 VC31 SP29 SN29 OUTP OUTN cell_unary
xr6c7 VDDA VG31 VC31 SP38 SN38 OUTP OUTN cell_unary

* row 7
xr7c0 VDDA VG30 VC30 SP9 SN9 OUTP OUTN cell_unary
xr7c1 VDDA VG30 VC30 SP56 SN56 OUTP OUTN cell_unary
xr7c2 VDDA VG30 VC30 SP20 SN20 OUTP OUTN cell_unary
xr7c4 VDDA VG31 VC31 SP57 SN57 OUTP OUTN cell_unary
xr7c5 VDDA VG31 VC31 SP41 SN41 OUTP OUTN cell_unary
xr7c6 VDDA VG31 VC31 SP4 SN4 OUTP OUTN cell_unary
xr7c7 VDDA VG31 VC31 SP53 SN53 OUTP OUTN cell_unary

* binary cells at row 7, column 3, on group 30 bias: bit b is 2^b units of 40 nA
xb0u0 VDDA VG30 VC30 BP0 BN0 OUTP OUTN cell_binary
xb1u0 VDDA VG30 VC30 BP1 BN1 OUTP OUTN cell_binary
xb1u1 VDDA VG30 VC30 BP1 BN1 OUTP OUTN cell_binary
xb2u0 VDDA VG30 VC30 BP2 BN2 OUTP OUTN cell_binary
xb2u1 VDDA VG30 VC30 BP2 BN2 OUTP OUTN cell_binary
xb2u2 VDDA VG30 VC30 BP2 BN2 OUTP OUTN cell_binary
xb2u3 VDDA VG30 VC30 BP2 BN2 OUTP OUTN cell_binary
xb3u0 VDDA VG30 VC30 BP3 BN3 OUTP OUTN cell_binary
xb3u1 VDDA VG30 VC30 BP3 BN3 OUTP OUTN cell_binary
xb3u2 VDDA VG30 VC30 BP3 BN3 OUTP OUTN cell_binary
xb3u3 VDDA VG30 VC30 BP3 BN3 OUTP OUTN cell_binary
xb3u4 VDDA VG30 VC30 BP3 BN3 OUTP OUTN cell_binary
xb3u5 VDDA VG30 VC30 BP3 BN3 OUTP OUTN cell_binary
xb3u6 VDDA VG30 VC30 BP3 BN3 OUTP OUTN cell_binary
xb3u7 VDDA VG30 VC30 BP3 BN3 OUTP OUTN cell_binary
.ends source_array
