* dac_core: eight bias cells and the source array, the drawn block

.subckt dac_core VDDA VSSA OUTP OUTN VG00 VG01 VG10 VG11 VG20 VG21 VG30 VG31 VC00 VC01 VC10 VC11
+ VC20 VC21 VC30 VC31 SP0 SN0 SP1 SN1 SP2 SN2 SP3 SN3 SP4 SN4 SP5 SN5 SP6 SN6 SP7 SN7 SP8 SN8
+ SP9 SN9 SP10 SN10 SP11 SN11 SP12 SN12 SP13 SN13 SP14 SN14 SP15 SN15 SP16 SN16 SP17 SN17 SP18
+ SN18 SP19 SN19 SP20 SN20 SP21 SN21 SP22 SN22 SP23 SN23 SP24 SN24 SP25 SN25 SP26 SN26 SP27 SN27
+ SP28 SN28 SP29 SN29 SP30 SN30 SP31 SN31 SP32 SN32 SP33 SN33 SP34 SN34 SP35 SN35 SP36 SN36 SP37
+ SN37 SP38 SN38 SP39 SN39 SP40 SN40 SP41 SN41 SP42 SN42 SP43 SN43 SP44 SN44 SP45 SN45 SP46 SN46
+ SP47 SN47 SP48 SN48 SP49 SN49 SP50 SN50 SP51 SN51 SP52 SN52 SP53 SN53 SP54 SN54 SP55 SN55 SP56
+ SN56 SP57 SN57 SP58 SN58 SP59 SN59 SP60 SN60 SP61 SN61 SP62 SN62 BP0 BN0 BP1 BN1 BP2 BN2 BP3
+ BN3

* one bias cell per group, at the edge of its own 2x4 block
xbias00 VDDA VG00 VC00 bias_cell
xbias01 VDDA VG01 VC01 bias_cell
xbias10 VDDA VG10 VC10 bias_cell
xbias11 VDDA VG11 VC11 bias_cell
xbias20 VDDA VG20 VC20 bias_cell
xbias21 VDDA VG21 VC21 bias_cell
xbias30 VDDA VG30 VC30 bias_cell
xbias31 VDDA VG31 VC31 bias_cell

xarray VDDA VSSA OUTP OUTN VG00 VG01 VG10 VG11 VG20 VG21 VG30 VG31 VC00 VC01 VC10 VC11 VC20 VC21
+ VC30 VC31 SP0 SN0 SP1 SN1 SP2 SN2 SP3 SN3 SP4 SN4 SP5 SN5 SP6 SN6 SP7 SN7 SP8 SN8 SP9 SN9 SP10
+ SN10 SP11 SN11 SP12 SN12 SP13 SN13 SP14 SN14 SP15 SN15 SP16 SN16 SP17 SN17 SP18 SN18 SP19 SN19
+ SP20 SN20 SP21 SN21 SP22 SN22 SP23 SN23 SP24 SN24 SP25 SN25 SP26 SN26 SP27 SN27 SP28 SN28 SP29
+ SN29 SP30 SN30 SP31 SN31 SP32 SN32 SP33 SN33 SP34 SN34 SP35 SN35 SP36 SN36 SP37 SN37 SP38 SN38
+ SP39 SN39 SP40 SN40 SP41 SN41 SP42 SN42 SP43 SN43 SP44 SN44 SP45 SN45 SP46 SN46 SP47 SN47 SP48
+ SN48 SP49 SN49 SP50 SN50 SP51 SN51 SP52 SN52 SP53 SN53 SP54 SN54 SP55 SN55 SP56 SN56 SP57 SN57
+ SP58 SN58 SP59 SN59 SP60 SN60 SP61 SN61 SP62 SN62 BP0 BN0 BP1 BN1 BP2 BN2 BP3 BN3 source_array
.ends dac_core
