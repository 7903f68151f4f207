eng_afe example: the IP in a user's own testbench, 1 kHz gain in the high range
* ---------------------------------------------------------------------------------------
* example_user.sp  the IP under the instance name xafe1
* ---------------------------------------------------------------------------------------
* Run from build/example (make example), after example_powerup.sp. Without the aids and
* the start values ngspice finds no operating point for this circuit.

* kit models, tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.temp 27

* the IP
.include ../spice/eng_afe.spice
.include ../spice/stack.spice
.include ../spice/summer.spice
.include ../spice/gain.spice
.include ../spice/buffer.spice
.include ../spice/bias.spice

* aids (a 1e15 H inductor across each pseudo-resistor) and start values
.include include/aid_ac.spice
.include aids_xafe1.spice
.include start_xafe1.inc

* the user's circuit: 1 V differential through 200 ohm a side, high range
Vdd     vdd   0     3.3
Ibias   vdd   ibias 1u
Vsp     sp    0     dc 0 ac 0.5
Vsn     sn    0     dc 0 ac 0.5 180
Rsp     sp    inp   200
Rsn     sn    inn   200
Xafe1   vdd 0 inp inn out vdd ibias eng_afe
Cl      out   0     5p

.control
set num_threads=1
ac dec 20 10 100k
meas ac gain_high_db find vdb(out) at=1k
echo "gain_high_db = $&gain_high_db"
.endc
.end
