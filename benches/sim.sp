* sim: whole DAC through its logic, a ramp across mid-scale, the end codes and a step

.include build/stim/sim.spice
.include benches/fixture.sp
.save v(outp) v(outn)

.control
tran 50n $&tstop
let vdiff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata sim.dat vdiff
rusage totiter traniter tranpoints accept rejected trantime
.endc

.end
