* sim_full: whole DAC through its logic, every multiple of 16, a ramp across mid-scale and a step

.include build/stim/sim_full.spice
.include build/logic/dac_logic.spice
.include benches/fixture.sp
.save v(outp) v(outn)

.control
tran 50n $&tstop
let vdiff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata sim.dat vdiff
.endc

.end
