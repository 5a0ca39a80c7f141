* headroom: least saturation margin at code 1023 and the top trim code

.include benches/static_fixture.sp
.csparam vddd_level={vddd}

.control
alter vtrim3 dc = $&vddd_level
alter vtrim2 dc = $&vddd_level
alter vtrim1 dc = $&vddd_level
alter vtrim0 dc = $&vddd_level
alter vcode dc = 1023
op

let margins = vector(51)

* one unary cell of each group and the largest binary unit: drain-side source device, cascode, conducting switch
let margins[0] = @n.xcore.xarray_xr0c0_xms3.nsg13_lv_pmos[vds] - @n.xcore.xarray_xr0c0_xms3.nsg13_lv_pmos[vdss]
let margins[1] = @n.xcore.xarray_xr0c0_xmc.nsg13_lv_pmos[vds] - @n.xcore.xarray_xr0c0_xmc.nsg13_lv_pmos[vdss]
let margins[2] = @n.xcore.xarray_xr0c0_xmp.nsg13_lv_pmos[vds] - @n.xcore.xarray_xr0c0_xmp.nsg13_lv_pmos[vdss]
let margins[3] = @n.xcore.xarray_xr0c4_xms3.nsg13_lv_pmos[vds] - @n.xcore.xarray_xr0c4_xms3.nsg13_lv_pmos[vdss]
let margins[4] = @n.xcore.xarray_xr0c4_xmc.nsg13_lv_pmos[vds] - @n.xcore.xarray_xr0c4_xmc.nsg13_lv_pmos[vdss]
let margins[5] = @n.xcore.xarray_xr0c4_xmp.nsg13_lv_pmos[vds] - @n.xcore.xarray_xr0c4_xmp.nsg13_lv_pmos[vdss]
let margins[6] = @n.xcore.xarray_xr2c0_xms3.nsg13_lv_pmos[vds] - @n.xcore.xarray_xr2c0_xms3.nsg13_lv_pmos[vdss]
let margins[7] = @n.xcore.xarray_xr2c0_xmc.nsg13_lv_pmos[vds] - @n.xcore.xarray_xr2c0_xmc.nsg13_lv_pmos[vdss]
let margins[8] = @n.xcore.xarray_xr2c0_xmp.nsg13_lv_pmos[vds] - @n.xcore.xarray_xr2c0_xmp.nsg13_lv_pmos[vdss]
let margins[9] = @n.xcore.xarray_xr2c4_xms3.nsg13_lv_pmos[vds] - @n.xcore.xarray_xr2c4_xms3.nsg13_lv_pmos[vdss]
let margins[10] = @n.xcore.xarray_xr2c4_xmc.nsg13_lv_pmos[vds] - @n.xcore.xarray_xr2c4_xmc.nsg13_lv_pmos[vdss]
let margins[11] = @n.xcore.xarray_xr2c4_xmp.nsg13_lv_pmos[vds] - @n.xcore.xarray_xr2c4_xmp.nsg13_lv_pmos[vdss]
let margins[12] = @n.xcore.xarray_xr4c0_xms3.nsg13_lv_pmos[vds] - @n.xcore.xarray_xr4c0_xms3.nsg13_lv_pmos[vdss]
let margins[13] = @n.xcore.xarray_xr4c0_xmc.nsg13_lv_pmos[vds] - @n.xcore.xarray_xr4c0_xmc.nsg13_lv_pmos[vdss]
let margins[14] = @n.xcore.xarray_xr4c0_xmp.nsg13_lv_pmos[vds] - @n.xcore.xarray_xr4c0_xmp.nsg13_lv_pmos[vdss]
let margins[15] = @n.xcore.xarray_xr4c4_xms3.nsg13_lv_pmos[vds] - @n.xcore.xarray_xr4c4_xms3.nsg13_lv_pmos[vdss]
let margins[16] = @n.xcore.xarray_xr4c4_xmc.nsg13_lv_pmos[vds] - @n.xcore.xarray_xr4c4_xmc.nsg13_lv_pmos[vdss]
let margins[17] = @n.xcore.xarray_xr4c4_xmp.nsg13_lv_pmos[vds] - @n.xcore.xarray_xr4c4_xmp.nsg13_lv_pmos[vdss]
let margins[18] = @n.xcore.xarray_xr6c0_xms3.nsg13_lv_pmos[vds] - @n.xcore.xarray_xr6c0_xms3.nsg13_lv_pmos[vdss]
let margins[19] = @n.xcore.xarray_xr6c0_xmc.nsg13_lv_pmos[vds] - @n.xcore.xarray_xr6c0_xmc.nsg13_lv_pmos[vdss]
let margins[20] = @n.xcore.xarray_xr6c0_xmp.nsg13_lv_pmos[vds] - @n.xcore.xarray_xr6c0_xmp.nsg13_lv_pmos[vdss]
let margins[21] = @n.xcore.xarray_xr6c4_xms3.nsg13_lv_pmos[vds] - @n.xcore.xarray_xr6c4_xms3.nsg13_lv_pmos[vdss]
let margins[22] = @n.xcore.xarray_xr6c4_xmc.nsg13_lv_pmos[vds] - @n.xcore.xarray_xr6c4_xmc.nsg13_lv_pmos[vdss]
let margins[23] = @n.xcore.xarray_xr6c4_xmp.nsg13_lv_pmos[vds] - @n.xcore.xarray_xr6c4_xmp.nsg13_lv_pmos[vdss]
let margins[24] = @n.xcore.xarray_xb3u0_xms6.nsg13_lv_pmos[vds] - @n.xcore.xarray_xb3u0_xms6.nsg13_lv_pmos[vdss]
let margins[25] = @n.xcore.xarray_xb3u0_xmc.nsg13_lv_pmos[vds] - @n.xcore.xarray_xb3u0_xmc.nsg13_lv_pmos[vdss]
let margins[26] = @n.xcore.xarray_xb3u0_xmp.nsg13_lv_pmos[vds] - @n.xcore.xarray_xb3u0_xmp.nsg13_lv_pmos[vdss]

* drain-side devices of the bias sink stacks
let margins[27] = @n.xdist.xmb0_1.nsg13_lv_nmos[vds] - @n.xdist.xmb0_1.nsg13_lv_nmos[vdss]
let margins[28] = @n.xdist.xmb1_1.nsg13_lv_nmos[vds] - @n.xdist.xmb1_1.nsg13_lv_nmos[vdss]
let margins[29] = @n.xdist.xmb2_1.nsg13_lv_nmos[vds] - @n.xdist.xmb2_1.nsg13_lv_nmos[vdss]
let margins[30] = @n.xdist.xmb3_1.nsg13_lv_nmos[vds] - @n.xdist.xmb3_1.nsg13_lv_nmos[vdss]
let margins[31] = @n.xdist.xmb4_1.nsg13_lv_nmos[vds] - @n.xdist.xmb4_1.nsg13_lv_nmos[vdss]
let margins[32] = @n.xdist.xmb5_1.nsg13_lv_nmos[vds] - @n.xdist.xmb5_1.nsg13_lv_nmos[vdss]
let margins[33] = @n.xdist.xmb6_1.nsg13_lv_nmos[vds] - @n.xdist.xmb6_1.nsg13_lv_nmos[vdss]
let margins[34] = @n.xdist.xmb7_1.nsg13_lv_nmos[vds] - @n.xdist.xmb7_1.nsg13_lv_nmos[vdss]
let margins[35] = @n.xdist.xmc0_1.nsg13_lv_nmos[vds] - @n.xdist.xmc0_1.nsg13_lv_nmos[vdss]
let margins[36] = @n.xdist.xmc1_1.nsg13_lv_nmos[vds] - @n.xdist.xmc1_1.nsg13_lv_nmos[vdss]
let margins[37] = @n.xdist.xmc2_1.nsg13_lv_nmos[vds] - @n.xdist.xmc2_1.nsg13_lv_nmos[vdss]
let margins[38] = @n.xdist.xmc3_1.nsg13_lv_nmos[vds] - @n.xdist.xmc3_1.nsg13_lv_nmos[vdss]
let margins[39] = @n.xdist.xmc4_1.nsg13_lv_nmos[vds] - @n.xdist.xmc4_1.nsg13_lv_nmos[vdss]
let margins[40] = @n.xdist.xmc5_1.nsg13_lv_nmos[vds] - @n.xdist.xmc5_1.nsg13_lv_nmos[vdss]
let margins[41] = @n.xdist.xmc6_1.nsg13_lv_nmos[vds] - @n.xdist.xmc6_1.nsg13_lv_nmos[vdss]
let margins[42] = @n.xdist.xmc7_1.nsg13_lv_nmos[vds] - @n.xdist.xmc7_1.nsg13_lv_nmos[vdss]

* cascodes of the VG sinks
let margins[43] = @n.xdist.xmk0.nsg13_lv_nmos[vds] - @n.xdist.xmk0.nsg13_lv_nmos[vdss]
let margins[44] = @n.xdist.xmk1.nsg13_lv_nmos[vds] - @n.xdist.xmk1.nsg13_lv_nmos[vdss]
let margins[45] = @n.xdist.xmk2.nsg13_lv_nmos[vds] - @n.xdist.xmk2.nsg13_lv_nmos[vdss]
let margins[46] = @n.xdist.xmk3.nsg13_lv_nmos[vds] - @n.xdist.xmk3.nsg13_lv_nmos[vdss]
let margins[47] = @n.xdist.xmk4.nsg13_lv_nmos[vds] - @n.xdist.xmk4.nsg13_lv_nmos[vdss]
let margins[48] = @n.xdist.xmk5.nsg13_lv_nmos[vds] - @n.xdist.xmk5.nsg13_lv_nmos[vdss]
let margins[49] = @n.xdist.xmk6.nsg13_lv_nmos[vds] - @n.xdist.xmk6.nsg13_lv_nmos[vdss]
let margins[50] = @n.xdist.xmk7.nsg13_lv_nmos[vds] - @n.xdist.xmk7.nsg13_lv_nmos[vdss]

let margin_mv = vecmin(margins) * 1e3
echo "margin_mv = $&margin_mv"
print margins
.endc

.end
