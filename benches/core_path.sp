* core_path: current path of the drawn core at trim code 16, every switch on to OUTP

.include build/cells/trim_mirror.spice
.include build/cells/bias_dist.spice
.include build/cells/load_res.spice

vsupa vdda 0 {vdd}

* 1 uA reference sunk from IREF
iref iref 0 1u
rref iref 0 1G
cref iref 0 1p

* trim code 16, and the switch gates at the levels of transparent latches
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vswon swon 0 0
vswoff swoff 0 {vdd}

xtrim vdda 0 iref trim4 trim3 trim2 trim1 trim0 nbias ncas trim_mirror
xdist 0 nbias ncas vg00 vg01 vg10 vg11 vg20 vg21 vg30 vg31 vc00 vc01 vc10 vc11 vc20 vc21 vc30 vc31
+ bias_dist
xcore vdda 0 pout nout vg00 vg01 vg10 vg11 vg20 vg21 vg30 vg31 vc00 vc01 vc10 vc11 vc20 vc21
+ vc30 vc31 swon swoff swon swoff swon swoff swon swoff swon swoff swon swoff swon swoff swon
+ swoff swon swoff swon swoff swon swoff swon swoff swon swoff swon swoff swon swoff swon swoff
+ swon swoff swon swoff swon swoff swon swoff swon swoff swon swoff swon swoff swon swoff swon
+ swoff swon swoff swon swoff swon swoff swon swoff swon swoff swon swoff swon swoff swon swoff
+ swon swoff swon swoff swon swoff swon swoff swon swoff swon swoff swon swoff swon swoff swon
+ swoff swon swoff swon swoff swon swoff swon swoff swon swoff swon swoff swon swoff swon swoff
+ swon swoff swon swoff swon swoff swon swoff swon swoff swon swoff swon swoff swon swoff swon
+ swoff swon swoff swon swoff swon swoff swon swoff swon swoff swon swoff swon swoff swon swoff
+ dac_core

* output currents probed on their way to the loads
vprobep pout outp 0
vproben nout outn 0
xloadp outp 0 load_res
xloadn outn 0 load_res

.control
op
let path_gain = i(vprobep) / 40.92e-6
let leak_na = i(vproben) * 1e9
echo "path_gain = $&path_gain"
echo "outn_leak_na = $&leak_na"
.endc

.end
