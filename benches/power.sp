* power: a full-scale sine at 15/32 of the update rate, coherent over its 32 updates

.include build/stim/power.spice
.include build/logic/dac_logic.spice
.include benches/fixture.sp
.include build/logic/dac_logic_loads.spice
.save v(supa) v(supd) i(vsupa) i(vsupd) v(outp) v(outn) v(xdut.xanalog.clkd)

.control
tran 50n $&tstop
let supply_power = -(v(supa) * i(vsupa) + v(supd) * i(vsupd))
meas tran p_w avg supply_power from=$&listed_start to=$&tstop
let p_uw = p_w * 1e6
echo "p_uw = $&p_uw"

* each supply's share, and the output and latch clock for the model's comparison
let analog_power = -v(supa) * i(vsupa)
let logic_power = -v(supd) * i(vsupd)
meas tran p_vdda_w avg analog_power from=$&listed_start to=$&tstop
meas tran p_vddd_w avg logic_power from=$&listed_start to=$&tstop
let p_vdda_uw = p_vdda_w * 1e6
let p_vddd_uw = p_vddd_w * 1e6
echo "p_vdda_uw = $&p_vdda_uw"
echo "p_vddd_uw = $&p_vddd_uw"
let vdiff = v(outp) - v(outn)
let clock = v(xdut.xanalog.clkd)
set wr_singlescale
set wr_vecnames
wrdata power.dat vdiff clock
rusage totiter traniter tranpoints accept rejected trantime
.endc

.end
