* linearity: static transfer of all 1024 codes

.include benches/static_fixture.sp
.save v(outp) v(outn) v(code)

.control
dc vcode 0 1023.001 0.5
let sweep_vdiff = v(outp) - v(outn)
let sweep_code = v(code)
set sweep_plot = $curplot

* the integer codes are every second point
setplot new
let vdiff = vector(1024)
let code = vector(1024)
let k = 0
while k < 1024
  let vdiff[k] = {$sweep_plot}.sweep_vdiff[2 * k]
  let code[k] = {$sweep_plot}.sweep_code[2 * k]
  let k = k + 1
end
setscale code

set wr_singlescale
set wr_vecnames
wrdata linearity.dat vdiff
.endc

.end
