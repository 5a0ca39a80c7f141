* core_wires: estimated wire loads of the schematic dac_core

.subckt core_wires VDDA VSSA OUTP OUTN VG00 VG01 VG10 VG11 VG20 VG21 VG30 VG31 VC00 VC01 VC10 VC11
+ VC20 VC21 VC30 VC31 SP0 SN0 SP1 SN1 SP2 SN2 SP3 SN3 SP4 SN4 SP5 SN5 SP6 SN6 SP7 SN7 SP8 SN8
+ SP9 SN9 SP10 SN10 SP11 SN11 SP12 SN12 SP13 SN13 SP14 SN14 SP15 SN15 SP16 SN16 SP17 SN17 SP18
+ SN18 SP19 SN19 SP20 SN20 SP21 SN21 SP22 SN22 SP23 SN23 SP24 SN24 SP25 SN25 SP26 SN26 SP27 SN27
+ SP28 SN28 SP29 SN29 SP30 SN30 SP31 SN31 SP32 SN32 SP33 SN33 SP34 SN34 SP35 SN35 SP36 SN36 SP37
+ SN37 SP38 SN38 SP39 SN39 SP40 SN40 SP41 SN41 SP42 SN42 SP43 SN43 SP44 SN44 SP45 SN45 SP46 SN46
+ SP47 SN47 SP48 SN48 SP49 SN49 SP50 SN50 SP51 SN51 SP52 SN52 SP53 SN53 SP54 SN54 SP55 SN55 SP56
+ SN56 SP57 SN57 SP58 SN58 SP59 SN59 SP60 SN60 SP61 SN61 SP62 SN62 BP0 BN0 BP1 BN1 BP2 BN2 BP3
+ BN3

cwoutp OUTP VSSA 150f
cwoutn OUTN VSSA 150f
cwvg00 VG00 VSSA 40f
cwvc00 VC00 VSSA 40f
cwvg01 VG01 VSSA 40f
cwvc01 VC01 VSSA 40f
cwvg10 VG10 VSSA 40f
cwvc10 VC10 VSSA 40f
cwvg11 VG11 VSSA 40f
cwvc11 VC11 VSSA 40f
cwvg20 VG20 VSSA 40f
cwvc20 VC20 VSSA 40f
cwvg21 VG21 VSSA 40f
cwvc21 VC21 VSSA 40f
cwvg30 VG30 VSSA 40f
cwvc30 VC30 VSSA 40f
cwvg31 VG31 VSSA 40f
cwvc31 VC31 VSSA 40f
cwsp0 SP0 VSSA 8f
cwsn0 SN0 VSSA 8f
cwsp1 SP1 VSSA 8f
cwsn1 SN1 VSSA 8f
cwsp2 SP2 VSSA 8f
cwsn2 SN2 VSSA 8f
cwsp3 SP3 VSSA 8f
cwsn3 SN3 VSSA 8f
cwsp4 SP4 VSSA 8f
cwsn4 SN4 VSSA 8f
cwsp5 SP5 VSSA 8f
cwsn5 SN5 VSSA 8f
cwsp6 SP6 VSSA 8f
cwsn6 SN6 VSSA 8f
cwsp7 SP7 VSSA 8f
cwsn7 SN7 VSSA 8f
cwsp8 SP8 VSSA 8f
cwsn8 SN8 VSSA 8f
cwsp9 SP9 VSSA 8f
cwsn9 SN9 VSSA 8f
cwsp10 SP10 VSSA 8f
cwsn10 SN10 VSSA 8f
cwsp11 SP11 VSSA 8f
cwsn11 SN11 VSSA 8f
cwsp12 SP12 VSSA 8f
cwsn12 SN12 VSSA 8f
cwsp13 SP13 VSSA 8f
cwsn13 SN13 VSSA 8f
cwsp14 SP14 VSSA 8f
cwsn14 SN14 VSSA 8f
cwsp15 SP15 VSSA 8f
cwsn15 SN15 VSSA 8f
cwsp16 SP16 VSSA 8f
cwsn16 SN16 VSSA 8f
cwsp17 SP17 VSSA 8f
cwsn17 SN17 VSSA 8f
cwsp18 SP18 VSSA 8f
cwsn18 SN18 VSSA 8f
cwsp19 SP19 VSSA 8f
cwsn19 SN19 VSSA 8f
cwsp20 SP20 VSSA 8f
cwsn20 SN20 VSSA 8f
cwsp21 SP21 VSSA 8f
cwsn21 SN21 VSSA 8f
cwsp22 SP22 VSSA 8f
cwsn22 SN22 VSSA 8f
cwsp23 SP23 VSSA 8f
cwsn23 SN23 VSSA 8f
cwsp24 SP24 VSSA 8f
cwsn24 SN24 VSSA 8f
cwsp25 SP25 VSSA 8f
cwsn25 SN25 VSSA 8f
cwsp26 SP26 VSSA 8f
cwsn26 SN26 VSSA 8f
cwsp27 SP27 VSSA 8f
cwsn27 SN27 VSSA 8f
cwsp28 SP28 VSSA 8f
cwsn28 SN28 VSSA 8f
cwsp29 SP29 VSSA 8f
cwsn29 SN29 VSSA 8f
cwsp30 SP30 VSSA 8f
cwsn30 SN30 VSSA 8f
cwsp31 SP31 VSSA 8f
cwsn31 SN31 VSSA 8f
cwsp32 SP32 VSSA 8f
cwsn32 SN32 VSSA 8f
cwsp33 SP33 VSSA 8f
cwsn33 SN33 VSSA 8f
cwsp34 SP34 VSSA 8f
cwsn34 SN34 VSSA 8f
cwsp35 SP35 VSSA 8f
cwsn35 SN35 VSSA 8f
cwsp36 SP36 VSSA 8f
cwsn36 SN36 VSSA 8f
cwsp37 SP37 VSSA 8f
cwsn37 SN37 VSSA 8f
cwsp38 SP38 VSSA 8f
cwsn38 SN38 VSSA 8f
cwsp39 SP39 VSSA 8f
cwsn39 SN39 VSSA 8f
cwsp40 SP40 VSSA 8f
cwsn40 SN40 VSSA 8f
cwsp41 SP41 VSSA 8f
cwsn41 SN41 VSSA 8f
cwsp42 SP42 VSSA 8f
cwsn42 SN42 VSSA 8f
cwsp43 SP43 VSSA 8f
cwsn43 SN43 VSSA 8f
cwsp44 SP44 VSSA 8f
cwsn44 SN44 VSSA 8f
cwsp45 SP45 VSSA 8f
cwsn45 SN45 VSSA 8f
cwsp46 SP46 VSSA 8f
cwsn46 SN46 VSSA 8f
cwsp47 SP47 VSSA 8f
cwsn47 SN47 VSSA 8f
cwsp48 SP48 VSSA 8f
cwsn48 SN48 VSSA 8f
cwsp49 SP49 VSSA 8f
cwsn49 SN49 VSSA 8f
cwsp50 SP50 VSSA 8f
cwsn50 SN50 VSSA 8f
cwsp51 SP51 VSSA 8f
cwsn51 SN51 VSSA 8f
cwsp52 SP52 VSSA 8f
cwsn52 SN52 VSSA 8f
cwsp53 SP53 VSSA 8f
cwsn53 SN53 VSSA 8f
cwsp54 SP54 VSSA 8f
cwsn54 SN54 VSSA 8f
cwsp55 SP55 VSSA 8f
cwsn55 SN55 VSSA 8f
cwsp56 SP56 VSSA 8f
cwsn56 SN56 VSSA 8f
cwsp57 SP57 VSSA 8f
cwsn57 SN57 VSSA 8f
cwsp58 SP58 VSSA 8f
cwsn58 SN58 VSSA 8f
cwsp59 SP59 VSSA 8f
cwsn59 SN59 VSSA 8f
cwsp60 SP60 VSSA 8f
cwsn60 SN60 VSSA 8f
cwsp61 SP61 VSSA 8f
cwsn61 SN61 VSSA 8f
cwsp62 SP62 VSSA 8f
cwsn62 SN62 VSSA 8f
cwbp0 BP0 VSSA 8f
cwbn0 BN0 VSSA 8f
cwbp1 BP1 VSSA 8f
cwbn1 BN1 VSSA 8f
cwbp2 BP2 VSSA 8f
cwbn2 BN2 VSSA 8f
cwbp3 BP3 VSSA 8f
cwbn3 BN3 VSSA 8f
.ends core_wires
