* ---------------------------------------------------------------------------------------
* corners.lib  corner sections for the block benches
* ---------------------------------------------------------------------------------------
* Each section loads the kit's MOS, resistor, diode and capacitor corners and sets the
* temperature and the parameter vdd, as signoff does for the project's benches.

* ---------------------------------------------------------------------------------------
* the five corners of the specification's lock
* ---------------------------------------------------------------------------------------
.lib tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3
.endl tt

.lib slow_cold
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerDIO.lib dio_ss
.lib cornerCAP.lib cap_wcs
.temp 0
.param vdd=3.0
.endl slow_cold

.lib slow_hot
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerDIO.lib dio_ss
.lib cornerCAP.lib cap_wcs
.temp 70
.param vdd=3.0
.endl slow_hot

.lib fast_cold
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerDIO.lib dio_ff
.lib cornerCAP.lib cap_bcs
.temp 0
.param vdd=3.6
.endl fast_cold

.lib fast_hot
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerDIO.lib dio_ff
.lib cornerCAP.lib cap_bcs
.temp 70
.param vdd=3.6
.endl fast_hot

* ---------------------------------------------------------------------------------------
* crossings of the ranges, run once outside CI
* ---------------------------------------------------------------------------------------
.lib ss_cold_hv
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerDIO.lib dio_ss
.lib cornerCAP.lib cap_wcs
.temp 0
.param vdd=3.6
.endl ss_cold_hv

.lib ff_hot_lv
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerDIO.lib dio_ff
.lib cornerCAP.lib cap_bcs
.temp 70
.param vdd=3.0
.endl ff_hot_lv

.lib ss_bcs_cold
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_bcs
.lib cornerDIO.lib dio_ss
.lib cornerCAP.lib cap_bcs
.temp 0
.param vdd=3.0
.endl ss_bcs_cold

.lib ss_bcs_hot
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_bcs
.lib cornerDIO.lib dio_ss
.lib cornerCAP.lib cap_bcs
.temp 70
.param vdd=3.0
.endl ss_bcs_hot

.lib ff_wcs_cold
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_wcs
.lib cornerDIO.lib dio_ff
.lib cornerCAP.lib cap_wcs
.temp 0
.param vdd=3.6
.endl ff_wcs_cold

.lib ff_wcs_hot
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_wcs
.lib cornerDIO.lib dio_ff
.lib cornerCAP.lib cap_wcs
.temp 70
.param vdd=3.6
.endl ff_wcs_hot
