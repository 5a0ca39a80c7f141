* power: a full-scale sine at 10/21 of the update rate, coherent over its 21 updates

.include build/stim/power.spice
.include benches/fixture.sp
.save v(supa) v(supd) i(vsupa) i(vsupd)

.control
tran 50n $&tstop
let supply_power = -(v(supa) * i(vsupa) + v(supd) * i(vsupd))
meas tran p_w avg supply_power from=$&listed_start to=$&tstop
let p_uw = p_w * 1e6
echo "p_uw = $&p_uw"
.endc

.end
