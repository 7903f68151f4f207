* The five corners of the specification's lock, for the design-aid block benches.
* Use: .lib corners.lib tt   (or slow_cold, slow_hot, fast_cold, fast_hot)
* Each section loads the kit's MOS, resistor and capacitor corners and sets the
* temperature and the parameter vdd, as signoff does for the project's benches.

.lib tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3
.endl tt

.lib slow_cold
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp 0
.param vdd=3.0
.endl slow_cold

.lib slow_hot
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp 70
.param vdd=3.0
.endl slow_hot

.lib fast_cold
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp 0
.param vdd=3.6
.endl fast_cold

.lib fast_hot
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp 70
.param vdd=3.6
.endl fast_hot

* crossings of the ranges, run once outside CI
* Use: .lib corners.lib ss_cold_hv   (or ff_hot_lv, ss_bcs_cold, ss_bcs_hot,
* ff_wcs_cold, ff_wcs_hot)

.lib ss_cold_hv
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp 0
.param vdd=3.6
.endl ss_cold_hv

.lib ff_hot_lv
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp 70
.param vdd=3.0
.endl ff_hot_lv

.lib ss_bcs_cold
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp 0
.param vdd=3.0
.endl ss_bcs_cold

.lib ss_bcs_hot
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp 70
.param vdd=3.0
.endl ss_bcs_hot

.lib ff_wcs_cold
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp 0
.param vdd=3.6
.endl ff_wcs_cold

.lib ff_wcs_hot
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp 70
.param vdd=3.6
.endl ff_wcs_hot
