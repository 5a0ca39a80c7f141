* settle: whole DAC, the mid-scale step from 511 to 512

.include build/stim/settle.spice
.include benches/logic_cosim.sp
.model logic_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/dac_logic_cosim.vvp"]
.include benches/fixture.sp
.save v(outp) v(outn)

.control
* ngspice drops trtol to 1 once an XSPICE device is in, so the fixture's 3 is set again
set xtrtol=3
tran 50n $&tstop
let vdiff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata settle.dat vdiff
rusage totiter traniter tranpoints accept rejected trantime
.endc

.end
