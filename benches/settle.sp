* settle: whole DAC, the mid-scale step from 511 to 512

.include build/stim/settle.spice
.include benches/fixture.sp
.save v(outp) v(outn)

.control
tran 50n $&tstop
let vdiff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata settle.dat vdiff
rusage totiter traniter tranpoints accept rejected trantime
.endc

.end
