* sim: whole DAC through its logic, a ramp across mid-scale and a step

.include build/stim/sim.spice
.include spice/source_array.spice
.include spice/dac_core.spice
.include spice/dac_analog.spice
.include build/logic/dac_logic.spice
.include spice/hunt_octal.spice
.include benches/fixture.sp

* a tight charge tolerance kept the kick and power runs past clock edges where they stopped
.options chgtol=1e-16
.save v(outp) v(outn)

.control
tran 50n $&tstop
let vdiff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata sim.dat vdiff
.endc

.end
