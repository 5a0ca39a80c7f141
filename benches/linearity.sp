* linearity: static transfer of all 1024 codes

.include benches/static_fixture.sp
.save v(outp) v(outn) v(code)

.control
dc vcode 0 1023 1
let vdiff = v(outp) - v(outn)
let code = v(code)
set wr_singlescale
set wr_vecnames
wrdata linearity.dat code vdiff
.endc

.end
