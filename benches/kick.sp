* kick: cascode bias of each left group during steps that switch 32 or more cells outside it

.include build/stim/kick.spice
.include benches/fixture.sp
.save v(xdut.xanalog.vc00) v(xdut.xanalog.vc10) v(xdut.xanalog.vc20) v(xdut.xanalog.vc30)

.control
tran 20n $&tstop
let vc_g00 = v(xdut.xanalog.vc00)
let vc_g10 = v(xdut.xanalog.vc10)
let vc_g20 = v(xdut.xanalog.vc20)
let vc_g30 = v(xdut.xanalog.vc30)
set wr_singlescale
set wr_vecnames
wrdata kick.dat vc_g00 vc_g10 vc_g20 vc_g30
.endc

.end
