* dac_logic in d_cosim: the synthesised netlist on the kit's Verilog cell models, bridged to its pins

.subckt dac_logic VDDD VSSD CLK RST_N D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 U0 U1 U2 U3 U4 U5 U6 U7 U8
+ U9 U10 U11 U12 U13 U14 U15 U16 U17 U18 U19 U20 U21 U22 U23 U24 U25 U26 U27 U28 U29 U30 U31 U32
+ U33 U34 U35 U36 U37 U38 U39 U40 U41 U42 U43 U44 U45 U46 U47 U48 U49 U50 U51 U52 U53 U54 U55 U56
+ U57 U58 U59 U60 U61 U62 B0 B1 B2 B3

* The cells' input capacitance, from the typical Liberty, keeps the pin drivers' edges. The
* logic draws nothing from VDDD here, so a deck that judges power includes the transistor
* netlist instead.
cclk CLK VSSD 27.7f
crst RST_N VSSD 50.9f
cd9 D9 VSSD 2.87f
cd8 D8 VSSD 1.42f
cd7 D7 VSSD 1.42f
cd6 D6 VSSD 1.42f
cd5 D5 VSSD 1.42f
cd4 D4 VSSD 1.42f
cd3 D3 VSSD 1.42f
cd2 D2 VSSD 1.42f
cd1 D1 VSSD 1.42f
cd0 D0 VSSD 1.42f

ain [CLK RST_N D9 D8 D7 D6 D5 D4 D3 D2 D1 D0]
+ [clk_in rst_n_in d9_in d8_in d7_in d6_in d5_in d4_in d3_in d2_in d1_in d0_in] logic_in
acosim [clk_in rst_n_in d9_in d8_in d7_in d6_in d5_in d4_in d3_in d2_in d1_in d0_in]
+ [u0_out u1_out u2_out u3_out u4_out u5_out u6_out u7_out u8_out u9_out u10_out u11_out u12_out
+ u13_out u14_out u15_out u16_out u17_out u18_out u19_out u20_out u21_out u22_out u23_out u24_out
+ u25_out u26_out u27_out u28_out u29_out u30_out u31_out u32_out u33_out u34_out u35_out u36_out
+ u37_out u38_out u39_out u40_out u41_out u42_out u43_out u44_out u45_out u46_out u47_out u48_out
+ u49_out u50_out u51_out u52_out u53_out u54_out u55_out u56_out u57_out u58_out u59_out u60_out
+ u61_out u62_out b0_out b1_out b2_out b3_out] logic_cosim
aout [u0_out u1_out u2_out u3_out u4_out u5_out u6_out u7_out u8_out u9_out u10_out u11_out
+ u12_out u13_out u14_out u15_out u16_out u17_out u18_out u19_out u20_out u21_out u22_out u23_out
+ u24_out u25_out u26_out u27_out u28_out u29_out u30_out u31_out u32_out u33_out u34_out u35_out
+ u36_out u37_out u38_out u39_out u40_out u41_out u42_out u43_out u44_out u45_out u46_out u47_out
+ u48_out u49_out u50_out u51_out u52_out u53_out u54_out u55_out u56_out u57_out u58_out u59_out
+ u60_out u61_out u62_out b0_out b1_out b2_out b3_out]
+ [U0 U1 U2 U3 U4 U5 U6 U7 U8 U9 U10 U11 U12 U13 U14 U15 U16 U17 U18 U19 U20 U21 U22 U23 U24 U25
+ U26 U27 U28 U29 U30 U31 U32 U33 U34 U35 U36 U37 U38 U39 U40 U41 U42 U43 U44 U45 U46 U47 U48 U49
+ U50 U51 U52 U53 U54 U55 U56 U57 U58 U59 U60 U61 U62 B0 B1 B2 B3] logic_out

* The clock-to-output delay (dfrbpq_1 and a21o_1) and the output edges (a21o_1 into a latch
* and its 20 fF of wire, 20 to 80 % over 0.6) come from the kit's Liberty at 1.08, 1.2 and
* 1.32 V, picked by the supply. The Liberty corners are 125 C, 25 C and -40 C.
.model logic_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
+ rise_delay={vddd < 1.14 ? 0.66n : vddd > 1.26 ? 0.31n : 0.45n}
+ fall_delay={vddd < 1.14 ? 0.66n : vddd > 1.26 ? 0.31n : 0.45n}
.model logic_out dac_bridge out_low=0 out_high={vddd}
+ t_rise={vddd < 1.14 ? 0.275n : vddd > 1.26 ? 0.116n : 0.178n}
+ t_fall={vddd < 1.14 ? 0.233n : vddd > 1.26 ? 0.099n : 0.143n}
.ends dac_logic
