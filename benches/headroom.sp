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

* bias chain at the same point: every source and cascode, and each stack's drain-side device.
* Left out because they run linear by design: the lower devices of every stack (trim_mirror
* MN2-MN5, MND2-MND5, MB2 under the NCAS diode, MB3-MB7 on NBIAS; bias_dist MB*_2-5, MC*_2-5;
* bias_cell MS1, MS2) and the trim leg switches MW0-MW4.
let bias = vector(60)

* trim_mirror: sources, cascode, reference stacks, NCAS diode, level shift
let bias[0] = @n.xtrim.xmf.nsg13_lv_pmos[vds] - @n.xtrim.xmf.nsg13_lv_pmos[vdss]
let bias[1] = @n.xtrim.xml0.nsg13_lv_pmos[vds] - @n.xtrim.xml0.nsg13_lv_pmos[vdss]
let bias[2] = @n.xtrim.xml1.nsg13_lv_pmos[vds] - @n.xtrim.xml1.nsg13_lv_pmos[vdss]
let bias[3] = @n.xtrim.xml2.nsg13_lv_pmos[vds] - @n.xtrim.xml2.nsg13_lv_pmos[vdss]
let bias[4] = @n.xtrim.xml3.nsg13_lv_pmos[vds] - @n.xtrim.xml3.nsg13_lv_pmos[vdss]
let bias[5] = @n.xtrim.xml4.nsg13_lv_pmos[vds] - @n.xtrim.xml4.nsg13_lv_pmos[vdss]
let bias[6] = @n.xtrim.xmk.nsg13_lv_pmos[vds] - @n.xtrim.xmk.nsg13_lv_pmos[vdss]
let bias[7] = @n.xtrim.xmc.nsg13_lv_nmos[vds] - @n.xtrim.xmc.nsg13_lv_nmos[vdss]
let bias[8] = @n.xtrim.xmn1.nsg13_lv_nmos[vds] - @n.xtrim.xmn1.nsg13_lv_nmos[vdss]
let bias[9] = @n.xtrim.xmnd1.nsg13_lv_nmos[vds] - @n.xtrim.xmnd1.nsg13_lv_nmos[vdss]
let bias[10] = @n.xtrim.xmb1.nsg13_lv_nmos[vds] - @n.xtrim.xmb1.nsg13_lv_nmos[vdss]
let bias[11] = @n.xtrim.xmls.nsg13_lv_nmos[vds] - @n.xtrim.xmls.nsg13_lv_nmos[vdss]

* bias_dist: drain-side device of every sink stack, and the VG sink cascodes
let bias[12] = @n.xdist.xmb0_1.nsg13_lv_nmos[vds] - @n.xdist.xmb0_1.nsg13_lv_nmos[vdss]
let bias[13] = @n.xdist.xmc0_1.nsg13_lv_nmos[vds] - @n.xdist.xmc0_1.nsg13_lv_nmos[vdss]
let bias[14] = @n.xdist.xmk0.nsg13_lv_nmos[vds] - @n.xdist.xmk0.nsg13_lv_nmos[vdss]
let bias[15] = @n.xdist.xmb1_1.nsg13_lv_nmos[vds] - @n.xdist.xmb1_1.nsg13_lv_nmos[vdss]
let bias[16] = @n.xdist.xmc1_1.nsg13_lv_nmos[vds] - @n.xdist.xmc1_1.nsg13_lv_nmos[vdss]
let bias[17] = @n.xdist.xmk1.nsg13_lv_nmos[vds] - @n.xdist.xmk1.nsg13_lv_nmos[vdss]
let bias[18] = @n.xdist.xmb2_1.nsg13_lv_nmos[vds] - @n.xdist.xmb2_1.nsg13_lv_nmos[vdss]
let bias[19] = @n.xdist.xmc2_1.nsg13_lv_nmos[vds] - @n.xdist.xmc2_1.nsg13_lv_nmos[vdss]
let bias[20] = @n.xdist.xmk2.nsg13_lv_nmos[vds] - @n.xdist.xmk2.nsg13_lv_nmos[vdss]
let bias[21] = @n.xdist.xmb3_1.nsg13_lv_nmos[vds] - @n.xdist.xmb3_1.nsg13_lv_nmos[vdss]
let bias[22] = @n.xdist.xmc3_1.nsg13_lv_nmos[vds] - @n.xdist.xmc3_1.nsg13_lv_nmos[vdss]
let bias[23] = @n.xdist.xmk3.nsg13_lv_nmos[vds] - @n.xdist.xmk3.nsg13_lv_nmos[vdss]
let bias[24] = @n.xdist.xmb4_1.nsg13_lv_nmos[vds] - @n.xdist.xmb4_1.nsg13_lv_nmos[vdss]
let bias[25] = @n.xdist.xmc4_1.nsg13_lv_nmos[vds] - @n.xdist.xmc4_1.nsg13_lv_nmos[vdss]
let bias[26] = @n.xdist.xmk4.nsg13_lv_nmos[vds] - @n.xdist.xmk4.nsg13_lv_nmos[vdss]
let bias[27] = @n.xdist.xmb5_1.nsg13_lv_nmos[vds] - @n.xdist.xmb5_1.nsg13_lv_nmos[vdss]
let bias[28] = @n.xdist.xmc5_1.nsg13_lv_nmos[vds] - @n.xdist.xmc5_1.nsg13_lv_nmos[vdss]
let bias[29] = @n.xdist.xmk5.nsg13_lv_nmos[vds] - @n.xdist.xmk5.nsg13_lv_nmos[vdss]
let bias[30] = @n.xdist.xmb6_1.nsg13_lv_nmos[vds] - @n.xdist.xmb6_1.nsg13_lv_nmos[vdss]
let bias[31] = @n.xdist.xmc6_1.nsg13_lv_nmos[vds] - @n.xdist.xmc6_1.nsg13_lv_nmos[vdss]
let bias[32] = @n.xdist.xmk6.nsg13_lv_nmos[vds] - @n.xdist.xmk6.nsg13_lv_nmos[vdss]
let bias[33] = @n.xdist.xmb7_1.nsg13_lv_nmos[vds] - @n.xdist.xmb7_1.nsg13_lv_nmos[vdss]
let bias[34] = @n.xdist.xmc7_1.nsg13_lv_nmos[vds] - @n.xdist.xmc7_1.nsg13_lv_nmos[vdss]
let bias[35] = @n.xdist.xmk7.nsg13_lv_nmos[vds] - @n.xdist.xmk7.nsg13_lv_nmos[vdss]

* bias_cell of every group: drain-side source device, replica cascode, VC diode
let bias[36] = @n.xcore.xbias00_xms3.nsg13_lv_pmos[vds] - @n.xcore.xbias00_xms3.nsg13_lv_pmos[vdss]
let bias[37] = @n.xcore.xbias00_xmc.nsg13_lv_pmos[vds] - @n.xcore.xbias00_xmc.nsg13_lv_pmos[vdss]
let bias[38] = @n.xcore.xbias00_xmd.nsg13_lv_pmos[vds] - @n.xcore.xbias00_xmd.nsg13_lv_pmos[vdss]
let bias[39] = @n.xcore.xbias01_xms3.nsg13_lv_pmos[vds] - @n.xcore.xbias01_xms3.nsg13_lv_pmos[vdss]
let bias[40] = @n.xcore.xbias01_xmc.nsg13_lv_pmos[vds] - @n.xcore.xbias01_xmc.nsg13_lv_pmos[vdss]
let bias[41] = @n.xcore.xbias01_xmd.nsg13_lv_pmos[vds] - @n.xcore.xbias01_xmd.nsg13_lv_pmos[vdss]
let bias[42] = @n.xcore.xbias10_xms3.nsg13_lv_pmos[vds] - @n.xcore.xbias10_xms3.nsg13_lv_pmos[vdss]
let bias[43] = @n.xcore.xbias10_xmc.nsg13_lv_pmos[vds] - @n.xcore.xbias10_xmc.nsg13_lv_pmos[vdss]
let bias[44] = @n.xcore.xbias10_xmd.nsg13_lv_pmos[vds] - @n.xcore.xbias10_xmd.nsg13_lv_pmos[vdss]
let bias[45] = @n.xcore.xbias11_xms3.nsg13_lv_pmos[vds] - @n.xcore.xbias11_xms3.nsg13_lv_pmos[vdss]
let bias[46] = @n.xcore.xbias11_xmc.nsg13_lv_pmos[vds] - @n.xcore.xbias11_xmc.nsg13_lv_pmos[vdss]
let bias[47] = @n.xcore.xbias11_xmd.nsg13_lv_pmos[vds] - @n.xcore.xbias11_xmd.nsg13_lv_pmos[vdss]
let bias[48] = @n.xcore.xbias20_xms3.nsg13_lv_pmos[vds] - @n.xcore.xbias20_xms3.nsg13_lv_pmos[vdss]
let bias[49] = @n.xcore.xbias20_xmc.nsg13_lv_pmos[vds] - @n.xcore.xbias20_xmc.nsg13_lv_pmos[vdss]
let bias[50] = @n.xcore.xbias20_xmd.nsg13_lv_pmos[vds] - @n.xcore.xbias20_xmd.nsg13_lv_pmos[vdss]
let bias[51] = @n.xcore.xbias21_xms3.nsg13_lv_pmos[vds] - @n.xcore.xbias21_xms3.nsg13_lv_pmos[vdss]
let bias[52] = @n.xcore.xbias21_xmc.nsg13_lv_pmos[vds] - @n.xcore.xbias21_xmc.nsg13_lv_pmos[vdss]
let bias[53] = @n.xcore.xbias21_xmd.nsg13_lv_pmos[vds] - @n.xcore.xbias21_xmd.nsg13_lv_pmos[vdss]
let bias[54] = @n.xcore.xbias30_xms3.nsg13_lv_pmos[vds] - @n.xcore.xbias30_xms3.nsg13_lv_pmos[vdss]
let bias[55] = @n.xcore.xbias30_xmc.nsg13_lv_pmos[vds] - @n.xcore.xbias30_xmc.nsg13_lv_pmos[vdss]
let bias[56] = @n.xcore.xbias30_xmd.nsg13_lv_pmos[vds] - @n.xcore.xbias30_xmd.nsg13_lv_pmos[vdss]
let bias[57] = @n.xcore.xbias31_xms3.nsg13_lv_pmos[vds] - @n.xcore.xbias31_xms3.nsg13_lv_pmos[vdss]
let bias[58] = @n.xcore.xbias31_xmc.nsg13_lv_pmos[vds] - @n.xcore.xbias31_xmc.nsg13_lv_pmos[vdss]
let bias[59] = @n.xcore.xbias31_xmd.nsg13_lv_pmos[vds] - @n.xcore.xbias31_xmd.nsg13_lv_pmos[vdss]

let bias_margin_mv = vecmin(bias) * 1e3
echo "bias_margin_mv = $&bias_margin_mv"
print bias
.endc

.end
