* kick: cascode bias of the watched groups during steps that switch 32 or more cells outside them

.include build/stim/kick.spice
.include benches/fixture.sp
.save v(xdut.xanalog.vc01) v(xdut.xanalog.vc10)

.control
tran 20n $&tstop
let vc_g01 = v(xdut.xanalog.vc01)
let vc_g10 = v(xdut.xanalog.vc10)
set wr_singlescale
set wr_vecnames
wrdata kick.dat vc_g01 vc_g10
rusage totiter traniter tranpoints accept rejected trantime
.endc

.end
