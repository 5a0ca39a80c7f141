* hunt_octal: 10-bit segmented current-steering DAC with octal biasing

.subckt hunt_octal VDDA VSSA VDDD VSSD IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RST_N CLK D9 D8 D7 D6
+ D5 D4 D3 D2 D1 D0 OUTP OUTN

xlogic VDDD VSSD CLK RST_N D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11
+ u12 u13 u14 u15 u16 u17 u18 u19 u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30 u31 u32 u33 u34
+ u35 u36 u37 u38 u39 u40 u41 u42 u43 u44 u45 u46 u47 u48 u49 u50 u51 u52 u53 u54 u55 u56 u57
+ u58 u59 u60 u61 u62 b0 b1 b2 b3 dac_logic
xanalog VDDA VSSA VDDD VSSD IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK u0 u1 u2 u3 u4 u5 u6 u7 u8 u9
+ u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30 u31 u32
+ u33 u34 u35 u36 u37 u38 u39 u40 u41 u42 u43 u44 u45 u46 u47 u48 u49 u50 u51 u52 u53 u54 u55
+ u56 u57 u58 u59 u60 u61 u62 b0 b1 b2 b3 OUTP OUTN dac_analog

* Supply decoupling: each switching event draws its charge from here instead of through the
* package, so the supplies stay within a few mV of their pins.
xdecap VDDA VSSA VDDD VSSD supply_decap
.ends hunt_octal
