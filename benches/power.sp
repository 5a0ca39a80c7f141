* power: 40 updates of a full-scale sine at 19/40 of the update rate

.include build/stim/power.spice
.include spice/source_array.spice
.include spice/dac_core.spice
.include spice/dac_analog.spice
.include build/logic/dac_logic.spice
.include spice/hunt_octal.spice
.include benches/fixture.sp

* a tight charge tolerance kept the kick and power runs past clock edges where they stopped
.options chgtol=1e-16
.save v(supa) v(supd) i(vsupa) i(vsupd)

.control
tran 50n $&tstop
let supply_power = -(v(supa) * i(vsupa) + v(supd) * i(vsupd))

* the listed updates run from the fifth capturing edge to the 45th
meas tran p_w avg supply_power from=2.5u to=22.5u
let p_uw = p_w * 1e6
echo "p_uw = $&p_uw"
.endc

.end
