* dac_analog: every analog block of hunt_octal, from the latch inputs to the loads

.subckt dac_analog VDDA VSSA VDDD VSSD IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK U0 U1 U2 U3 U4 U5
+ U6 U7 U8 U9 U10 U11 U12 U13 U14 U15 U16 U17 U18 U19 U20 U21 U22 U23 U24 U25 U26 U27 U28 U29
+ U30 U31 U32 U33 U34 U35 U36 U37 U38 U39 U40 U41 U42 U43 U44 U45 U46 U47 U48 U49 U50 U51 U52
+ U53 U54 U55 U56 U57 U58 U59 U60 U61 U62 B0 B1 B2 B3 OUTP OUTN

* reference, trim and distribution
xtrim VDDA VSSA IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 nbias ncas trim_mirror
xdist VSSA nbias ncas VG00 VG01 VG10 VG11 VG20 VG21 VG30 VG31 VC00 VC01 VC10 VC11 VC20 VC21 VC30 VC31
+ bias_dist

xcore VDDA VSSA OUTP OUTN VG00 VG01 VG10 VG11 VG20 VG21 VG30 VG31 VC00 VC01 VC10 VC11 VC20 VC21
+ VC30 VC31 sp0 sn0 sp1 sn1 sp2 sn2 sp3 sn3 sp4 sn4 sp5 sn5 sp6 sn6 sp7 sn7 sp8 sn8 sp9 sn9 sp10
+ sn10 sp11 sn11 sp12 sn12 sp13 sn13 sp14 sn14 sp15 sn15 sp16 sn16 sp17 sn17 sp18 sn18 sp19 sn19
+ sp20 sn20 sp21 sn21 sp22 sn22 sp23 sn23 sp24 sn24 sp25 sn25 sp26 sn26 sp27 sn27 sp28 sn28 sp29
+ sn29 sp30 sn30 sp31 sn31 sp32 sn32 sp33 sn33 sp34 sn34 sp35 sn35 sp36 sn36 sp37 sn37 sp38 sn38
+ sp39 sn39 sp40 sn40 sp41 sn41 sp42 sn42 sp43 sn43 sp44 sn44 sp45 sn45 sp46 sn46 sp47 sn47 sp48
+ sn48 sp49 sn49 sp50 sn50 sp51 sn51 sp52 sn52 sp53 sn53 sp54 sn54 sp55 sn55 sp56 sn56 sp57 sn57
+ sp58 sn58 sp59 sn59 sp60 sn60 sp61 sn61 sp62 sn62 bp0 bn0 bp1 bn1 bp2 bn2 bp3 bn3 dac_core

* latch clock and its estimated wire load
xclock VDDD VSSD CLK clkd latch_clock
cwclkd clkd VSSD 250f

* retiming latches
xlatch0 VDDD VSSD U0 clkd sp0 sn0 retime_latch
xlatch1 VDDD VSSD U1 clkd sp1 sn1 retime_latch
xlatch2 VDDD VSSD U2 clkd sp2 sn2 retime_latch
xlatch3 VDDD VSSD U3 clkd sp3 sn3 retime_latch
xlatch4 VDDD VSSD U4 clkd sp4 sn4 retime_latch
xlatch5 VDDD VSSD U5 clkd sp5 sn5 retime_latch
xlatch6 VDDD VSSD U6 clkd sp6 sn6 retime_latch
xlatch7 VDDD VSSD U7 clkd sp7 sn7 retime_latch
xlatch8 VDDD VSSD U8 clkd sp8 sn8 retime_latch
xlatch9 VDDD VSSD U9 clkd sp9 sn9 retime_latch
xlatch10 VDDD VSSD U10 clkd sp10 sn10 retime_latch
xlatch11 VDDD VSSD U11 clkd sp11 sn11 retime_latch
xlatch12 VDDD VSSD U12 clkd sp12 sn12 retime_latch
xlatch13 VDDD VSSD U13 clkd sp13 sn13 retime_latch
xlatch14 VDDD VSSD U14 clkd sp14 sn14 retime_latch
xlatch15 VDDD VSSD U15 clkd sp15 sn15 retime_latch
xlatch16 VDDD VSSD U16 clkd sp16 sn16 retime_latch
xlatch17 VDDD VSSD U17 clkd sp17 sn17 retime_latch
xlatch18 VDDD VSSD U18 clkd sp18 sn18 retime_latch
xlatch19 VDDD VSSD U19 clkd sp19 sn19 retime_latch
xlatch20 VDDD VSSD U20 clkd sp20 sn20 retime_latch
xlatch21 VDDD VSSD U21 clkd sp21 sn21 retime_latch
xlatch22 VDDD VSSD U22 clkd sp22 sn22 retime_latch
xlatch23 VDDD VSSD U23 clkd sp23 sn23 retime_latch
xlatch24 VDDD VSSD U24 clkd sp24 sn24 retime_latch
xlatch25 VDDD VSSD U25 clkd sp25 sn25 retime_latch
xlatch26 VDDD VSSD U26 clkd sp26 sn26 retime_latch
xlatch27 VDDD VSSD U27 clkd sp27 sn27 retime_latch
xlatch28 VDDD VSSD U28 clkd sp28 sn28 retime_latch
xlatch29 VDDD VSSD U29 clkd sp29 sn29 retime_latch
xlatch30 VDDD VSSD U30 clkd sp30 sn30 retime_latch
xlatch31 VDDD VSSD U31 clkd sp31 sn31 retime_latch
xlatch32 VDDD VSSD U32 clkd sp32 sn32 retime_latch
xlatch33 VDDD VSSD U33 clkd sp33 sn33 retime_latch
xlatch34 VDDD VSSD U34 clkd sp34 sn34 retime_latch
xlatch35 VDDD VSSD U35 clkd sp35 sn35 retime_latch
xlatch36 VDDD VSSD U36 clkd sp36 sn36 retime_latch
xlatch37 VDDD VSSD U37 clkd sp37 sn37 retime_latch
xlatch38 VDDD VSSD U38 clkd sp38 sn38 retime_latch
xlatch39 VDDD VSSD U39 clkd sp39 sn39 retime_latch
xlatch40 VDDD VSSD U40 clkd sp40 sn40 retime_latch
xlatch41 VDDD VSSD U41 clkd sp41 sn41 retime_latch
xlatch42 VDDD VSSD U42 clkd sp42 sn42 retime_latch
xlatch43 VDDD VSSD U43 clkd sp43 sn43 retime_latch
xlatch44 VDDD VSSD U44 clkd sp44 sn44 retime_latch
xlatch45 VDDD VSSD U45 clkd sp45 sn45 retime_latch
xlatch46 VDDD VSSD U46 clkd sp46 sn46 retime_latch
xlatch47 VDDD VSSD U47 clkd sp47 sn47 retime_latch
xlatch48 VDDD VSSD U48 clkd sp48 sn48 retime_latch
xlatch49 VDDD VSSD U49 clkd sp49 sn49 retime_latch
xlatch50 VDDD VSSD U50 clkd sp50 sn50 retime_latch
xlatch51 VDDD VSSD U51 clkd sp51 sn51 retime_latch
xlatch52 VDDD VSSD U52 clkd sp52 sn52 retime_latch
xlatch53 VDDD VSSD U53 clkd sp53 sn53 retime_latch
xlatch54 VDDD VSSD U54 clkd sp54 sn54 retime_latch
xlatch55 VDDD VSSD U55 clkd sp55 sn55 retime_latch
xlatch56 VDDD VSSD U56 clkd sp56 sn56 retime_latch
xlatch57 VDDD VSSD U57 clkd sp57 sn57 retime_latch
xlatch58 VDDD VSSD U58 clkd sp58 sn58 retime_latch
xlatch59 VDDD VSSD U59 clkd sp59 sn59 retime_latch
xlatch60 VDDD VSSD U60 clkd sp60 sn60 retime_latch
xlatch61 VDDD VSSD U61 clkd sp61 sn61 retime_latch
xlatch62 VDDD VSSD U62 clkd sp62 sn62 retime_latch
xlatchb0 VDDD VSSD B0 clkd bp0 bn0 retime_latch
xlatchb1 VDDD VSSD B1 clkd bp1 bn1 retime_latch
xlatchb2 VDDD VSSD B2 clkd bp2 bn2 retime_latch
xlatchb3 VDDD VSSD B3 clkd bp3 bn3 retime_latch

* estimated wire loads: decoder outputs to latches, shared bias line
cwu0 U0 VSSD 20f
cwu1 U1 VSSD 20f
cwu2 U2 VSSD 20f
cwu3 U3 VSSD 20f
cwu4 U4 VSSD 20f
cwu5 U5 VSSD 20f
cwu6 U6 VSSD 20f
cwu7 U7 VSSD 20f
cwu8 U8 VSSD 20f
cwu9 U9 VSSD 20f
cwu10 U10 VSSD 20f
cwu11 U11 VSSD 20f
cwu12 U12 VSSD 20f
cwu13 U13 VSSD 20f
cwu14 U14 VSSD 20f
cwu15 U15 VSSD 20f
cwu16 U16 VSSD 20f
cwu17 U17 VSSD 20f
cwu18 U18 VSSD 20f
cwu19 U19 VSSD 20f
cwu20 U20 VSSD 20f
cwu21 U21 VSSD 20f
cwu22 U22 VSSD 20f
cwu23 U23 VSSD 20f
cwu24 U24 VSSD 20f
cwu25 U25 VSSD 20f
cwu26 U26 VSSD 20f
cwu27 U27 VSSD 20f
cwu28 U28 VSSD 20f
cwu29 U29 VSSD 20f
cwu30 U30 VSSD 20f
cwu31 U31 VSSD 20f
cwu32 U32 VSSD 20f
cwu33 U33 VSSD 20f
cwu34 U34 VSSD 20f
cwu35 U35 VSSD 20f
cwu36 U36 VSSD 20f
cwu37 U37 VSSD 20f
cwu38 U38 VSSD 20f
cwu39 U39 VSSD 20f
cwu40 U40 VSSD 20f
cwu41 U41 VSSD 20f
cwu42 U42 VSSD 20f
cwu43 U43 VSSD 20f
cwu44 U44 VSSD 20f
cwu45 U45 VSSD 20f
cwu46 U46 VSSD 20f
cwu47 U47 VSSD 20f
cwu48 U48 VSSD 20f
cwu49 U49 VSSD 20f
cwu50 U50 VSSD 20f
cwu51 U51 VSSD 20f
cwu52 U52 VSSD 20f
cwu53 U53 VSSD 20f
cwu54 U54 VSSD 20f
cwu55 U55 VSSD 20f
cwu56 U56 VSSD 20f
cwu57 U57 VSSD 20f
cwu58 U58 VSSD 20f
cwu59 U59 VSSD 20f
cwu60 U60 VSSD 20f
cwu61 U61 VSSD 20f
cwu62 U62 VSSD 20f
cwb0 B0 VSSD 20f
cwb1 B1 VSSD 20f
cwb2 B2 VSSD 20f
cwb3 B3 VSSD 20f
cwnbias nbias VSSA 60f
cwncas ncas VSSA 60f

* loads, the two instances interleaved
xloadp OUTP VSSA load_res
xloadn OUTN VSSA load_res
.ends dac_analog
