* kick: cascode bias of the watched groups during steps that switch 32 or more cells outside them

.include build/stim/kick.spice
.include benches/logic_cosim.sp
.model logic_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/dac_logic_cosim.vvp"]
.include benches/fixture.sp
.save v(xdut.xanalog.vc01) v(xdut.xanalog.vc10) v(vdda)

.control
* ngspice drops trtol to 1 once an XSPICE device is in, so the fixture's 3 is set again
set xtrtol=3
tran 20n $&tstop
let vc_g01 = v(xdut.xanalog.vc01)
let vc_g10 = v(xdut.xanalog.vc10)
let vdda_g01 = v(xdut.xanalog.vc01) - v(vdda)
let vdda_g10 = v(xdut.xanalog.vc10) - v(vdda)
set wr_singlescale
set wr_vecnames
wrdata kick.dat vc_g01 vc_g10 vdda_g01 vdda_g10
rusage totiter traniter tranpoints accept rejected trantime
.endc

.end
