* latch window: CLK to CLKD through latch_clock into the 67 latches, CLK from a pin buffer

.include build/logic/dac_logic.spice

* the transient fixture's solver settings, without the shunt
.options klu method=gear reltol=1e-4 trtol=3

vsupd vddd 0 {vddd}
vbuf vbuf 0 {vddd}
vrst rst_n 0 {vddd}
vlow low 0 0

* the clock pin as in the fixture, 1 ns edges into a kit buffer
vclk stim_clk 0 pulse(0 {vddd} 100n 1n 1n 249n 500n)
xbclk clk stim_clk vbuf 0 sg13g2_buf_1

* the logic as the clock pin's other load, holding code 0
xlogic vddd 0 clk rst_n low low low low low low low low low low u0 u1 u2 u3 u4 u5 u6 u7 u8 u9
+ u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30 u31 u32
+ u33 u34 u35 u36 u37 u38 u39 u40 u41 u42 u43 u44 u45 u46 u47 u48 u49 u50 u51 u52 u53 u54 u55
+ u56 u57 u58 u59 u60 u61 u62 b0 b1 b2 b3 dac_logic

* latch clock and latches with the wire loads of dac_analog
xclock vddd 0 clk clkd latch_clock
cwclkd clkd 0 250f
xlatch0 vddd 0 u0 clkd sp0 sn0 retime_latch
xlatch1 vddd 0 u1 clkd sp1 sn1 retime_latch
xlatch2 vddd 0 u2 clkd sp2 sn2 retime_latch
xlatch3 vddd 0 u3 clkd sp3 sn3 retime_latch
xlatch4 vddd 0 u4 clkd sp4 sn4 retime_latch
xlatch5 vddd 0 u5 clkd sp5 sn5 retime_latch
xlatch6 vddd 0 u6 clkd sp6 sn6 retime_latch
xlatch7 vddd 0 u7 clkd sp7 sn7 retime_latch
xlatch8 vddd 0 u8 clkd sp8 sn8 retime_latch
xlatch9 vddd 0 u9 clkd sp9 sn9 retime_latch
xlatch10 vddd 0 u10 clkd sp10 sn10 retime_latch
xlatch11 vddd 0 u11 clkd sp11 sn11 retime_latch
xlatch12 vddd 0 u12 clkd sp12 sn12 retime_latch
xlatch13 vddd 0 u13 clkd sp13 sn13 retime_latch
xlatch14 vddd 0 u14 clkd sp14 sn14 retime_latch
xlatch15 vddd 0 u15 clkd sp15 sn15 retime_latch
xlatch16 vddd 0 u16 clkd sp16 sn16 retime_latch
xlatch17 vddd 0 u17 clkd sp17 sn17 retime_latch
xlatch18 vddd 0 u18 clkd sp18 sn18 retime_latch
xlatch19 vddd 0 u19 clkd sp19 sn19 retime_latch
xlatch20 vddd 0 u20 clkd sp20 sn20 retime_latch
xlatch21 vddd 0 u21 clkd sp21 sn21 retime_latch
xlatch22 vddd 0 u22 clkd sp22 sn22 retime_latch
xlatch23 vddd 0 u23 clkd sp23 sn23 retime_latch
xlatch24 vddd 0 u24 clkd sp24 sn24 retime_latch
xlatch25 vddd 0 u25 clkd sp25 sn25 retime_latch
xlatch26 vddd 0 u26 clkd sp26 sn26 retime_latch
xlatch27 vddd 0 u27 clkd sp27 sn27 retime_latch
xlatch28 vddd 0 u28 clkd sp28 sn28 retime_latch
xlatch29 vddd 0 u29 clkd sp29 sn29 retime_latch
xlatch30 vddd 0 u30 clkd sp30 sn30 retime_latch
xlatch31 vddd 0 u31 clkd sp31 sn31 retime_latch
xlatch32 vddd 0 u32 clkd sp32 sn32 retime_latch
xlatch33 vddd 0 u33 clkd sp33 sn33 retime_latch
xlatch34 vddd 0 u34 clkd sp34 sn34 retime_latch
xlatch35 vddd 0 u35 clkd sp35 sn35 retime_latch
xlatch36 vddd 0 u36 clkd sp36 sn36 retime_latch
xlatch37 vddd 0 u37 clkd sp37 sn37 retime_latch
xlatch38 vddd 0 u38 clkd sp38 sn38 retime_latch
xlatch39 vddd 0 u39 clkd sp39 sn39 retime_latch
xlatch40 vddd 0 u40 clkd sp40 sn40 retime_latch
xlatch41 vddd 0 u41 clkd sp41 sn41 retime_latch
xlatch42 vddd 0 u42 clkd sp42 sn42 retime_latch
xlatch43 vddd 0 u43 clkd sp43 sn43 retime_latch
xlatch44 vddd 0 u44 clkd sp44 sn44 retime_latch
xlatch45 vddd 0 u45 clkd sp45 sn45 retime_latch
xlatch46 vddd 0 u46 clkd sp46 sn46 retime_latch
xlatch47 vddd 0 u47 clkd sp47 sn47 retime_latch
xlatch48 vddd 0 u48 clkd sp48 sn48 retime_latch
xlatch49 vddd 0 u49 clkd sp49 sn49 retime_latch
xlatch50 vddd 0 u50 clkd sp50 sn50 retime_latch
xlatch51 vddd 0 u51 clkd sp51 sn51 retime_latch
xlatch52 vddd 0 u52 clkd sp52 sn52 retime_latch
xlatch53 vddd 0 u53 clkd sp53 sn53 retime_latch
xlatch54 vddd 0 u54 clkd sp54 sn54 retime_latch
xlatch55 vddd 0 u55 clkd sp55 sn55 retime_latch
xlatch56 vddd 0 u56 clkd sp56 sn56 retime_latch
xlatch57 vddd 0 u57 clkd sp57 sn57 retime_latch
xlatch58 vddd 0 u58 clkd sp58 sn58 retime_latch
xlatch59 vddd 0 u59 clkd sp59 sn59 retime_latch
xlatch60 vddd 0 u60 clkd sp60 sn60 retime_latch
xlatch61 vddd 0 u61 clkd sp61 sn61 retime_latch
xlatch62 vddd 0 u62 clkd sp62 sn62 retime_latch
xlatchb0 vddd 0 b0 clkd spb0 snb0 retime_latch
xlatchb1 vddd 0 b1 clkd spb1 snb1 retime_latch
xlatchb2 vddd 0 b2 clkd spb2 snb2 retime_latch
xlatchb3 vddd 0 b3 clkd spb3 snb3 retime_latch
cwu0 u0 0 20f
cwu1 u1 0 20f
cwu2 u2 0 20f
cwu3 u3 0 20f
cwu4 u4 0 20f
cwu5 u5 0 20f
cwu6 u6 0 20f
cwu7 u7 0 20f
cwu8 u8 0 20f
cwu9 u9 0 20f
cwu10 u10 0 20f
cwu11 u11 0 20f
cwu12 u12 0 20f
cwu13 u13 0 20f
cwu14 u14 0 20f
cwu15 u15 0 20f
cwu16 u16 0 20f
cwu17 u17 0 20f
cwu18 u18 0 20f
cwu19 u19 0 20f
cwu20 u20 0 20f
cwu21 u21 0 20f
cwu22 u22 0 20f
cwu23 u23 0 20f
cwu24 u24 0 20f
cwu25 u25 0 20f
cwu26 u26 0 20f
cwu27 u27 0 20f
cwu28 u28 0 20f
cwu29 u29 0 20f
cwu30 u30 0 20f
cwu31 u31 0 20f
cwu32 u32 0 20f
cwu33 u33 0 20f
cwu34 u34 0 20f
cwu35 u35 0 20f
cwu36 u36 0 20f
cwu37 u37 0 20f
cwu38 u38 0 20f
cwu39 u39 0 20f
cwu40 u40 0 20f
cwu41 u41 0 20f
cwu42 u42 0 20f
cwu43 u43 0 20f
cwu44 u44 0 20f
cwu45 u45 0 20f
cwu46 u46 0 20f
cwu47 u47 0 20f
cwu48 u48 0 20f
cwu49 u49 0 20f
cwu50 u50 0 20f
cwu51 u51 0 20f
cwu52 u52 0 20f
cwu53 u53 0 20f
cwu54 u54 0 20f
cwu55 u55 0 20f
cwu56 u56 0 20f
cwu57 u57 0 20f
cwu58 u58 0 20f
cwu59 u59 0 20f
cwu60 u60 0 20f
cwu61 u61 0 20f
cwu62 u62 0 20f
cwb0 b0 0 20f
cwb1 b1 0 20f
cwb2 b2 0 20f
cwb3 b3 0 20f

* CLKD opens the latches t_open after CLK rises and closes them t_close after it falls
.meas tran t_open trig v(clk) val={vddd/2} rise=2 targ v(clkd) val={vddd/2} rise=2
.meas tran t_close trig v(clk) val={vddd/2} fall=2 targ v(clkd) val={vddd/2} fall=2

* the pin buffer's own delay, which the logic's clock sees too
.meas tran t_pin_rise trig v(stim_clk) val={vddd/2} rise=2 targ v(clk) val={vddd/2} rise=2
.meas tran t_pin_fall trig v(stim_clk) val={vddd/2} fall=2 targ v(clk) val={vddd/2} fall=2
.save v(stim_clk) v(clk) v(clkd)

.control
tran 0.1n 900n
rusage time totiter traniter tranpoints accept
.endc

.end
