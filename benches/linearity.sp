* linearity: static transfer of all 1024 codes

.include benches/static_fixture.sp
.save v(outp) v(outn) v(code)

* Sparse 1.3 spent half of the fast corner's sweep refactoring the matrix, so we use KLU.
* The default reltol let a group's gate bias (about 0.64 V, eight cells) stop up to 0.1 mV
* off, which moved the top codes by 0.2 LSB. At 1e-5 the sweep agrees with 1e-6 to 0.004 LSB.
* 10 TOhm from every node to ground gives PSP's internal noise nodes a path, so the first
* operating point does not go singular (slow corner, one mismatch sample), and moves full
* scale by about 0.0002 % (benches/bench_aids.tcl).
.options klu reltol=1e-5 rshunt=1e13

.control
* three points a code, make-before-break between codes
dc vcode 0 1023.1 0.3333333333333333
let sweep_vdiff = v(outp) - v(outn)
let sweep_code = v(code)
set sweep_plot = $curplot

* the integer codes are every third point
setplot new
let vdiff = vector(1024)
let code = vector(1024)
let k = 0
while k < 1024
  let vdiff[k] = {$sweep_plot}.sweep_vdiff[3 * k]
  let code[k] = {$sweep_plot}.sweep_code[3 * k]
  let k = k + 1
end
setscale code

set wr_singlescale
set wr_vecnames
wrdata linearity.dat vdiff
.endc

.end
