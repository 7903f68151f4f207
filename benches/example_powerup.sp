eng_afe example: aided power-up whose last state gives the user's start values
* ---------------------------------------------------------------------------------------
* example_powerup.sp  start values for the instance xafe1
* ---------------------------------------------------------------------------------------
* Run from build/example (make example), before example_user.sp. The aids stay closed
* from zero charge to 20 ms, past the end of fast-settle and the gain stage's delayed
* release, so the last state is the aided circuit's DC state. wrnodev writes it as .ic
* lines, which the make target turns into .nodeset lines.

* kit models, tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
* with the default trapezoidal method the ramp stalls near 0.4 ms ("timestep too small")
.option method=gear reltol=1e-4 trtol=1
.temp 27

* the IP
.include ../spice/eng_afe.spice
.include ../spice/stack.spice
.include ../spice/summer.spice
.include ../spice/gain.spice
.include ../spice/buffer.spice
.include ../spice/bias.spice

* aids, closed throughout (aids_xafe1.spice is made from include/dcaid.spice)
.include include/aid_tran.spice
.include aids_xafe1.spice
Vaidctl aidctl 0 dc 1

* the user's circuit, supply and reference ramped from zero in 1 ms
Vdd     vdd   0     pwl(0 0 1m 3.3)
Ibias   vdd   ibias pwl(0 0 1m 1u)
Rsp     0     inp   200
Rsn     0     inn   200
Xafe1   vdd 0 inp inn out vdd ibias eng_afe
Cl      out   0     5p

.control
set num_threads=1
save out
tran 10u 20m 19m 10u uic
wrnodev start_xafe1.ic
.endc
.end
