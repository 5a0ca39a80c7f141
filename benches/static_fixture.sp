* Static fixture: the analog signal path with its switch gates set from vcode

.include spice/source_array.spice
.include spice/dac_core.spice

* supplies through 2 Ohm
vsupa supa 0 {vdd}
rsupa supa vdda 2
vsupd supd 0 {vddd}
rsupd supd vddd 2

* 1 uA reference sunk from IREF
iref iref 0 1u
rref iref 0 1G
cref iref 0 1p

* trim pins through kit buffers, code 16 unless altered
vtrim4 stim_trim4 0 {vddd}
vtrim3 stim_trim3 0 0
vtrim2 stim_trim2 0 0
vtrim1 stim_trim1 0 0
vtrim0 stim_trim0 0 0
xbt4 trim4 stim_trim4 vddd 0 sg13g2_buf_1
xbt3 trim3 stim_trim3 vddd 0 sg13g2_buf_1
xbt2 trim2 stim_trim2 vddd 0 sg13g2_buf_1
xbt1 trim1 stim_trim1 vddd 0 sg13g2_buf_1
xbt0 trim0 stim_trim0 vddd 0 sg13g2_buf_1

xtrim vdda 0 iref trim4 trim3 trim2 trim1 trim0 nbias ncas trim_mirror
xdist 0 nbias ncas vg00 vg01 vg10 vg11 vg20 vg21 vg30 vg31 vc00 vc01 vc10 vc11 vc20 vc21 vc30 vc31 bias_dist

* switch gates at the levels of transparent latches, set from vcode
* Between integer codes the gates move linearly to the next code's levels. The sweep stops half way
* because the MOS models do not converge when gates jump by a full supply in one DC point,
* and only the integer points are read.
vcode code 0 0
bsp0 sp0 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 0) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 0) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 0) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn0 sn0 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 0) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 0) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 0) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp1 sp1 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 1) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 1) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 1) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn1 sn1 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 1) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 1) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 1) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp2 sp2 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 2) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 2) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 2) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn2 sn2 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 2) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 2) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 2) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp3 sp3 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 3) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 3) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 3) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn3 sn3 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 3) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 3) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 3) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp4 sp4 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 4) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 4) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 4) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn4 sn4 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 4) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 4) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 4) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp5 sp5 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 5) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 5) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 5) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn5 sn5 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 5) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 5) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 5) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp6 sp6 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 6) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 6) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 6) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn6 sn6 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 6) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 6) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 6) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp7 sp7 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 7) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 7) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 7) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn7 sn7 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 7) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 7) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 7) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp8 sp8 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 8) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 8) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 8) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn8 sn8 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 8) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 8) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 8) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp9 sp9 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 9) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 9) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 9) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn9 sn9 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 9) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 9) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 9) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp10 sp10 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 10) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 10) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 10) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn10 sn10 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 10) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 10) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 10) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp11 sp11 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 11) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 11) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 11) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn11 sn11 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 11) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 11) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 11) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp12 sp12 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 12) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 12) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 12) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn12 sn12 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 12) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 12) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 12) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp13 sp13 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 13) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 13) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 13) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn13 sn13 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 13) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 13) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 13) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp14 sp14 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 14) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 14) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 14) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn14 sn14 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 14) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 14) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 14) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp15 sp15 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 15) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 15) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 15) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn15 sn15 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 15) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 15) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 15) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp16 sp16 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 16) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 16) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 16) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn16 sn16 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 16) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 16) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 16) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp17 sp17 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 17) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 17) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 17) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn17 sn17 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 17) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 17) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 17) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp18 sp18 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 18) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 18) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 18) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn18 sn18 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 18) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 18) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 18) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp19 sp19 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 19) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 19) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 19) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn19 sn19 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 19) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 19) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 19) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp20 sp20 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 20) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 20) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 20) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn20 sn20 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 20) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 20) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 20) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp21 sp21 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 21) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 21) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 21) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn21 sn21 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 21) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 21) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 21) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp22 sp22 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 22) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 22) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 22) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn22 sn22 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 22) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 22) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 22) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp23 sp23 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 23) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 23) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 23) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn23 sn23 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 23) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 23) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 23) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp24 sp24 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 24) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 24) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 24) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn24 sn24 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 24) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 24) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 24) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp25 sp25 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 25) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 25) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 25) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn25 sn25 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 25) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 25) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 25) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp26 sp26 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 26) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 26) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 26) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn26 sn26 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 26) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 26) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 26) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp27 sp27 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 27) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 27) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 27) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn27 sn27 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 27) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 27) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 27) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp28 sp28 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 28) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 28) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 28) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn28 sn28 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 28) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 28) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 28) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp29 sp29 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 29) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 29) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 29) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn29 sn29 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 29) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 29) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 29) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp30 sp30 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 30) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 30) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 30) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn30 sn30 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 30) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 30) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 30) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp31 sp31 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 31) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 31) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 31) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn31 sn31 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 31) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 31) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 31) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp32 sp32 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 32) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 32) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 32) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn32 sn32 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 32) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 32) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 32) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp33 sp33 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 33) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 33) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 33) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn33 sn33 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 33) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 33) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 33) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp34 sp34 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 34) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 34) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 34) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn34 sn34 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 34) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 34) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 34) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp35 sp35 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 35) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 35) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 35) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn35 sn35 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 35) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 35) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 35) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp36 sp36 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 36) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 36) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 36) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn36 sn36 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 36) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 36) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 36) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp37 sp37 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 37) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 37) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 37) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn37 sn37 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 37) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 37) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 37) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp38 sp38 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 38) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 38) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 38) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn38 sn38 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 38) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 38) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 38) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp39 sp39 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 39) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 39) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 39) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn39 sn39 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 39) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 39) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 39) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp40 sp40 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 40) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 40) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 40) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn40 sn40 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 40) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 40) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 40) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp41 sp41 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 41) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 41) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 41) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn41 sn41 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 41) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 41) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 41) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp42 sp42 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 42) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 42) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 42) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn42 sn42 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 42) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 42) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 42) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp43 sp43 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 43) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 43) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 43) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn43 sn43 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 43) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 43) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 43) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp44 sp44 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 44) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 44) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 44) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn44 sn44 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 44) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 44) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 44) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp45 sp45 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 45) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 45) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 45) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn45 sn45 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 45) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 45) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 45) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp46 sp46 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 46) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 46) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 46) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn46 sn46 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 46) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 46) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 46) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp47 sp47 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 47) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 47) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 47) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn47 sn47 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 47) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 47) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 47) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp48 sp48 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 48) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 48) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 48) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn48 sn48 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 48) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 48) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 48) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp49 sp49 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 49) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 49) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 49) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn49 sn49 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 49) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 49) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 49) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp50 sp50 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 50) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 50) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 50) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn50 sn50 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 50) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 50) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 50) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp51 sp51 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 51) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 51) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 51) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn51 sn51 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 51) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 51) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 51) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp52 sp52 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 52) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 52) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 52) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn52 sn52 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 52) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 52) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 52) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp53 sp53 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 53) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 53) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 53) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn53 sn53 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 53) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 53) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 53) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp54 sp54 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 54) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 54) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 54) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn54 sn54 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 54) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 54) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 54) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp55 sp55 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 55) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 55) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 55) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn55 sn55 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 55) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 55) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 55) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp56 sp56 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 56) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 56) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 56) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn56 sn56 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 56) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 56) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 56) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp57 sp57 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 57) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 57) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 57) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn57 sn57 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 57) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 57) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 57) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp58 sp58 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 58) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 58) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 58) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn58 sn58 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 58) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 58) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 58) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp59 sp59 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 59) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 59) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 59) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn59 sn59 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 59) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 59) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 59) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp60 sp60 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 60) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 60) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 60) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn60 sn60 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 60) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 60) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 60) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp61 sp61 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 61) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 61) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 61) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn61 sn61 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 61) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 61) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 61) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bsp62 sp62 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 62) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 62) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 62) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bsn62 sn62 0 v = ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 62) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 62) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 62) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))

* binary bits
bbp0 bp0 0 v = ((floor(floor(v(code) + 1e-6) / 1 + 1e-3) - 2 * floor(floor(v(code) + 1e-6) / 2 + 1e-3) > 0.5) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 1 + 1e-3) - 2 * floor((floor(v(code) + 1e-6) + 1) / 2 + 1e-3) > 0.5) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 1 + 1e-3) - 2 * floor(floor(v(code) + 1e-6) / 2 + 1e-3) > 0.5) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bbn0 bn0 0 v = ((floor(floor(v(code) + 1e-6) / 1 + 1e-3) - 2 * floor(floor(v(code) + 1e-6) / 2 + 1e-3) > 0.5) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 1 + 1e-3) - 2 * floor((floor(v(code) + 1e-6) + 1) / 2 + 1e-3) > 0.5) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 1 + 1e-3) - 2 * floor(floor(v(code) + 1e-6) / 2 + 1e-3) > 0.5) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bbp1 bp1 0 v = ((floor(floor(v(code) + 1e-6) / 2 + 1e-3) - 2 * floor(floor(v(code) + 1e-6) / 4 + 1e-3) > 0.5) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 2 + 1e-3) - 2 * floor((floor(v(code) + 1e-6) + 1) / 4 + 1e-3) > 0.5) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 2 + 1e-3) - 2 * floor(floor(v(code) + 1e-6) / 4 + 1e-3) > 0.5) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bbn1 bn1 0 v = ((floor(floor(v(code) + 1e-6) / 2 + 1e-3) - 2 * floor(floor(v(code) + 1e-6) / 4 + 1e-3) > 0.5) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 2 + 1e-3) - 2 * floor((floor(v(code) + 1e-6) + 1) / 4 + 1e-3) > 0.5) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 2 + 1e-3) - 2 * floor(floor(v(code) + 1e-6) / 4 + 1e-3) > 0.5) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bbp2 bp2 0 v = ((floor(floor(v(code) + 1e-6) / 4 + 1e-3) - 2 * floor(floor(v(code) + 1e-6) / 8 + 1e-3) > 0.5) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 4 + 1e-3) - 2 * floor((floor(v(code) + 1e-6) + 1) / 8 + 1e-3) > 0.5) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 4 + 1e-3) - 2 * floor(floor(v(code) + 1e-6) / 8 + 1e-3) > 0.5) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bbn2 bn2 0 v = ((floor(floor(v(code) + 1e-6) / 4 + 1e-3) - 2 * floor(floor(v(code) + 1e-6) / 8 + 1e-3) > 0.5) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 4 + 1e-3) - 2 * floor((floor(v(code) + 1e-6) + 1) / 8 + 1e-3) > 0.5) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 4 + 1e-3) - 2 * floor(floor(v(code) + 1e-6) / 8 + 1e-3) > 0.5) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))
bbp3 bp3 0 v = ((floor(floor(v(code) + 1e-6) / 8 + 1e-3) - 2 * floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 0.5) ? 0 : {vddd})
+ + (((floor((floor(v(code) + 1e-6) + 1) / 8 + 1e-3) - 2 * floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 0.5) ? 0 : {vddd}) - ((floor(floor(v(code) + 1e-6) / 8 + 1e-3) - 2 * floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 0.5) ? 0 : {vddd})) * (v(code) - floor(v(code) + 1e-6))
bbn3 bn3 0 v = ((floor(floor(v(code) + 1e-6) / 8 + 1e-3) - 2 * floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 0.5) ? {vddd} : 0)
+ + (((floor((floor(v(code) + 1e-6) + 1) / 8 + 1e-3) - 2 * floor((floor(v(code) + 1e-6) + 1) / 16 + 1e-3) > 0.5) ? {vddd} : 0) - ((floor(floor(v(code) + 1e-6) / 8 + 1e-3) - 2 * floor(floor(v(code) + 1e-6) / 16 + 1e-3) > 0.5) ? {vddd} : 0)) * (v(code) - floor(v(code) + 1e-6))

xcore vdda 0 outp outn vg00 vg01 vg10 vg11 vg20 vg21 vg30 vg31 vc00 vc01 vc10 vc11 vc20 vc21
+ vc30 vc31 sp0 sn0 sp1 sn1 sp2 sn2 sp3 sn3 sp4 sn4 sp5 sn5 sp6 sn6 sp7 sn7 sp8 sn8 sp9 sn9 sp10
+ sn10 sp11 sn11 sp12 sn12 sp13 sn13 sp14 sn14 sp15 sn15 sp16 sn16 sp17 sn17 sp18 sn18 sp19 sn19
+ sp20 sn20 sp21 sn21 sp22 sn22 sp23 sn23 sp24 sn24 sp25 sn25 sp26 sn26 sp27 sn27 sp28 sn28 sp29
+ sn29 sp30 sn30 sp31 sn31 sp32 sn32 sp33 sn33 sp34 sn34 sp35 sn35 sp36 sn36 sp37 sn37 sp38 sn38
+ sp39 sn39 sp40 sn40 sp41 sn41 sp42 sn42 sp43 sn43 sp44 sn44 sp45 sn45 sp46 sn46 sp47 sn47 sp48
+ sn48 sp49 sn49 sp50 sn50 sp51 sn51 sp52 sn52 sp53 sn53 sp54 sn54 sp55 sn55 sp56 sn56 sp57 sn57
+ sp58 sn58 sp59 sn59 sp60 sn60 sp61 sn61 sp62 sn62 bp0 bn0 bp1 bn1 bp2 bn2 bp3 bn3 dac_core

* loads and the next stage
xloadp outp 0 load_res
xloadn outn 0 load_res
coutp outp 0 2p
coutn outn 0 2p
