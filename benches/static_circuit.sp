* Static circuit: the analog signal path with its switch gates set from vcode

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
* A conducting switch has its gate at 0 V, an off one at VDDD. Between two steps of the sweep
* the fixture takes three points a third of a step apart, make-before-break: first every switch
* that conducts at either code is on, then the switches that turn off sit at a quarter of VDDD
* with every other gate at the next code's level, then the next code. We never put both gates of
* a pair near mid-supply, because that starves the cell's tail and sends the point into gmin
* stepping. Outside the sweep the gates hold the end codes, so a sweep can run on past either end.
* The deck sets sparse_codes and end_codes before this file. With both 0, step k is code k. With
* sparse_codes = 1 the steps are only the codes that fix each cell's current: 0, 1, 2, 4, 8, then
* every multiple of 16, then 1023. With end_codes = 1 there are two steps, codes 0 and 1023, so
* that a sweep from 0 to 1 gives the full scale from one operating point.
.param last_step = {sparse_codes ? 68 : end_codes ? 1 : 1023}
.func step_at(x) {min(max(floor(x + 1e-6), 0), last_step)}
.func phase_at(x) {x < 0 || x > last_step + 1e-6 ? 0 : 3 * (x - step_at(x))}
.func code_of(k) {sparse_codes ? (k < 1 ? 0 : k < 5 ? pow(2, k - 1) : k < 68 ? 16 * (k - 4) : 1023)
+ : end_codes ? 1023 * min(k, 1) : k}
.func code_at(x) {code_of(step_at(x))}
.func next_code(x) {code_of(min(step_at(x) + 1, last_step))}

* gate level in VDDD from whether the switch conducts at this step (now) and the next
.func gate_level(now, next, phase) {phase < 0.5 ? 1 - now : phase < 1.5 ? 1 - max(now, next)
+ : phase < 2.5 ? (now > next ? 0.25 : 1 - next) : 1 - next}

.func unary_on(n, cell) {n > 16 * cell + 15.5}
.func unary_p(x, cell) {gate_level(unary_on(code_at(x), cell), unary_on(next_code(x), cell),
+ phase_at(x))}
.func unary_n(x, cell) {gate_level(1 - unary_on(code_at(x), cell), 1 - unary_on(next_code(x), cell),
+ phase_at(x))}
.func bit_on(n, weight) {floor(n / weight + 1e-3) - 2 * floor(n / (2 * weight) + 1e-3)}
.func binary_p(x, weight) {gate_level(bit_on(code_at(x), weight), bit_on(next_code(x), weight),
+ phase_at(x))}
.func binary_n(x, weight) {gate_level(1 - bit_on(code_at(x), weight),
+ 1 - bit_on(next_code(x), weight), phase_at(x))}

vcode code 0 0

* unary cells, cell j on from code 16 (j + 1)
bsp0 sp0 0 v = v(vddd) * unary_p(v(code), 0)
bsn0 sn0 0 v = v(vddd) * unary_n(v(code), 0)
bsp1 sp1 0 v = v(vddd) * unary_p(v(code), 1)
bsn1 sn1 0 v = v(vddd) * unary_n(v(code), 1)
bsp2 sp2 0 v = v(vddd) * unary_p(v(code), 2)
bsn2 sn2 0 v = v(vddd) * unary_n(v(code), 2)
bsp3 sp3 0 v = v(vddd) * unary_p(v(code), 3)
bsn3 sn3 0 v = v(vddd) * unary_n(v(code), 3)
bsp4 sp4 0 v = v(vddd) * unary_p(v(code), 4)
bsn4 sn4 0 v = v(vddd) * unary_n(v(code), 4)
bsp5 sp5 0 v = v(vddd) * unary_p(v(code), 5)
bsn5 sn5 0 v = v(vddd) * unary_n(v(code), 5)
bsp6 sp6 0 v = v(vddd) * unary_p(v(code), 6)
bsn6 sn6 0 v = v(vddd) * unary_n(v(code), 6)
bsp7 sp7 0 v = v(vddd) * unary_p(v(code), 7)
bsn7 sn7 0 v = v(vddd) * unary_n(v(code), 7)
bsp8 sp8 0 v = v(vddd) * unary_p(v(code), 8)
bsn8 sn8 0 v = v(vddd) * unary_n(v(code), 8)
bsp9 sp9 0 v = v(vddd) * unary_p(v(code), 9)
bsn9 sn9 0 v = v(vddd) * unary_n(v(code), 9)
bsp10 sp10 0 v = v(vddd) * unary_p(v(code), 10)
bsn10 sn10 0 v = v(vddd) * unary_n(v(code), 10)
bsp11 sp11 0 v = v(vddd) * unary_p(v(code), 11)
bsn11 sn11 0 v = v(vddd) * unary_n(v(code), 11)
bsp12 sp12 0 v = v(vddd) * unary_p(v(code), 12)
bsn12 sn12 0 v = v(vddd) * unary_n(v(code), 12)
bsp13 sp13 0 v = v(vddd) * unary_p(v(code), 13)
bsn13 sn13 0 v = v(vddd) * unary_n(v(code), 13)
bsp14 sp14 0 v = v(vddd) * unary_p(v(code), 14)
bsn14 sn14 0 v = v(vddd) * unary_n(v(code), 14)
bsp15 sp15 0 v = v(vddd) * unary_p(v(code), 15)
bsn15 sn15 0 v = v(vddd) * unary_n(v(code), 15)
bsp16 sp16 0 v = v(vddd) * unary_p(v(code), 16)
bsn16 sn16 0 v = v(vddd) * unary_n(v(code), 16)
bsp17 sp17 0 v = v(vddd) * unary_p(v(code), 17)
bsn17 sn17 0 v = v(vddd) * unary_n(v(code), 17)
bsp18 sp18 0 v = v(vddd) * unary_p(v(code), 18)
bsn18 sn18 0 v = v(vddd) * unary_n(v(code), 18)
bsp19 sp19 0 v = v(vddd) * unary_p(v(code), 19)
bsn19 sn19 0 v = v(vddd) * unary_n(v(code), 19)
bsp20 sp20 0 v = v(vddd) * unary_p(v(code), 20)
bsn20 sn20 0 v = v(vddd) * unary_n(v(code), 20)
bsp21 sp21 0 v = v(vddd) * unary_p(v(code), 21)
bsn21 sn21 0 v = v(vddd) * unary_n(v(code), 21)
bsp22 sp22 0 v = v(vddd) * unary_p(v(code), 22)
bsn22 sn22 0 v = v(vddd) * unary_n(v(code), 22)
bsp23 sp23 0 v = v(vddd) * unary_p(v(code), 23)
bsn23 sn23 0 v = v(vddd) * unary_n(v(code), 23)
bsp24 sp24 0 v = v(vddd) * unary_p(v(code), 24)
bsn24 sn24 0 v = v(vddd) * unary_n(v(code), 24)
bsp25 sp25 0 v = v(vddd) * unary_p(v(code), 25)
bsn25 sn25 0 v = v(vddd) * unary_n(v(code), 25)
bsp26 sp26 0 v = v(vddd) * unary_p(v(code), 26)
bsn26 sn26 0 v = v(vddd) * unary_n(v(code), 26)
bsp27 sp27 0 v = v(vddd) * unary_p(v(code), 27)
bsn27 sn27 0 v = v(vddd) * unary_n(v(code), 27)
bsp28 sp28 0 v = v(vddd) * unary_p(v(code), 28)
bsn28 sn28 0 v = v(vddd) * unary_n(v(code), 28)
bsp29 sp29 0 v = v(vddd) * unary_p(v(code), 29)
bsn29 sn29 0 v = v(vddd) * unary_n(v(code), 29)
bsp30 sp30 0 v = v(vddd) * unary_p(v(code), 30)
bsn30 sn30 0 v = v(vddd) * unary_n(v(code), 30)
bsp31 sp31 0 v = v(vddd) * unary_p(v(code), 31)
bsn31 sn31 0 v = v(vddd) * unary_n(v(code), 31)
bsp32 sp32 0 v = v(vddd) * unary_p(v(code), 32)
bsn32 sn32 0 v = v(vddd) * unary_n(v(code), 32)
bsp33 sp33 0 v = v(vddd) * unary_p(v(code), 33)
bsn33 sn33 0 v = v(vddd) * unary_n(v(code), 33)
bsp34 sp34 0 v = v(vddd) * unary_p(v(code), 34)
bsn34 sn34 0 v = v(vddd) * unary_n(v(code), 34)
bsp35 sp35 0 v = v(vddd) * unary_p(v(code), 35)
bsn35 sn35 0 v = v(vddd) * unary_n(v(code), 35)
bsp36 sp36 0 v = v(vddd) * unary_p(v(code), 36)
bsn36 sn36 0 v = v(vddd) * unary_n(v(code), 36)
bsp37 sp37 0 v = v(vddd) * unary_p(v(code), 37)
bsn37 sn37 0 v = v(vddd) * unary_n(v(code), 37)
bsp38 sp38 0 v = v(vddd) * unary_p(v(code), 38)
bsn38 sn38 0 v = v(vddd) * unary_n(v(code), 38)
bsp39 sp39 0 v = v(vddd) * unary_p(v(code), 39)
bsn39 sn39 0 v = v(vddd) * unary_n(v(code), 39)
bsp40 sp40 0 v = v(vddd) * unary_p(v(code), 40)
bsn40 sn40 0 v = v(vddd) * unary_n(v(code), 40)
bsp41 sp41 0 v = v(vddd) * unary_p(v(code), 41)
bsn41 sn41 0 v = v(vddd) * unary_n(v(code), 41)
bsp42 sp42 0 v = v(vddd) * unary_p(v(code), 42)
bsn42 sn42 0 v = v(vddd) * unary_n(v(code), 42)
bsp43 sp43 0 v = v(vddd) * unary_p(v(code), 43)
bsn43 sn43 0 v = v(vddd) * unary_n(v(code), 43)
bsp44 sp44 0 v = v(vddd) * unary_p(v(code), 44)
bsn44 sn44 0 v = v(vddd) * unary_n(v(code), 44)
bsp45 sp45 0 v = v(vddd) * unary_p(v(code), 45)
bsn45 sn45 0 v = v(vddd) * unary_n(v(code), 45)
bsp46 sp46 0 v = v(vddd) * unary_p(v(code), 46)
bsn46 sn46 0 v = v(vddd) * unary_n(v(code), 46)
bsp47 sp47 0 v = v(vddd) * unary_p(v(code), 47)
bsn47 sn47 0 v = v(vddd) * unary_n(v(code), 47)
bsp48 sp48 0 v = v(vddd) * unary_p(v(code), 48)
bsn48 sn48 0 v = v(vddd) * unary_n(v(code), 48)
bsp49 sp49 0 v = v(vddd) * unary_p(v(code), 49)
bsn49 sn49 0 v = v(vddd) * unary_n(v(code), 49)
bsp50 sp50 0 v = v(vddd) * unary_p(v(code), 50)
bsn50 sn50 0 v = v(vddd) * unary_n(v(code), 50)
bsp51 sp51 0 v = v(vddd) * unary_p(v(code), 51)
bsn51 sn51 0 v = v(vddd) * unary_n(v(code), 51)
bsp52 sp52 0 v = v(vddd) * unary_p(v(code), 52)
bsn52 sn52 0 v = v(vddd) * unary_n(v(code), 52)
bsp53 sp53 0 v = v(vddd) * unary_p(v(code), 53)
bsn53 sn53 0 v = v(vddd) * unary_n(v(code), 53)
bsp54 sp54 0 v = v(vddd) * unary_p(v(code), 54)
bsn54 sn54 0 v = v(vddd) * unary_n(v(code), 54)
bsp55 sp55 0 v = v(vddd) * unary_p(v(code), 55)
bsn55 sn55 0 v = v(vddd) * unary_n(v(code), 55)
bsp56 sp56 0 v = v(vddd) * unary_p(v(code), 56)
bsn56 sn56 0 v = v(vddd) * unary_n(v(code), 56)
bsp57 sp57 0 v = v(vddd) * unary_p(v(code), 57)
bsn57 sn57 0 v = v(vddd) * unary_n(v(code), 57)
bsp58 sp58 0 v = v(vddd) * unary_p(v(code), 58)
bsn58 sn58 0 v = v(vddd) * unary_n(v(code), 58)
bsp59 sp59 0 v = v(vddd) * unary_p(v(code), 59)
bsn59 sn59 0 v = v(vddd) * unary_n(v(code), 59)
bsp60 sp60 0 v = v(vddd) * unary_p(v(code), 60)
bsn60 sn60 0 v = v(vddd) * unary_n(v(code), 60)
bsp61 sp61 0 v = v(vddd) * unary_p(v(code), 61)
bsn61 sn61 0 v = v(vddd) * unary_n(v(code), 61)
bsp62 sp62 0 v = v(vddd) * unary_p(v(code), 62)
bsn62 sn62 0 v = v(vddd) * unary_n(v(code), 62)

* binary bits
bbp0 bp0 0 v = v(vddd) * binary_p(v(code), 1)
bbn0 bn0 0 v = v(vddd) * binary_n(v(code), 1)
bbp1 bp1 0 v = v(vddd) * binary_p(v(code), 2)
bbn1 bn1 0 v = v(vddd) * binary_n(v(code), 2)
bbp2 bp2 0 v = v(vddd) * binary_p(v(code), 4)
bbn2 bn2 0 v = v(vddd) * binary_n(v(code), 4)
bbp3 bp3 0 v = v(vddd) * binary_p(v(code), 8)
bbn3 bn3 0 v = v(vddd) * binary_n(v(code), 8)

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
