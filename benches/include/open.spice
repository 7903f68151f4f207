* ---------------------------------------------------------------------------------------
* open.spice  eng_afe with its loop-break pairs as ports
* ---------------------------------------------------------------------------------------

* every loop brought out (loop_cmfb)
* The core keeps eng_afe's instance name (xcore) and the gain stage's feedback node keeps
* its internal name GO, as in eng_afe, so dcaid.spice and the start values serve both.
* GO must not be a port: a port's net takes the name of the bench's net, and the aids
* would then tie the gain stage's inputs to a new, floating node xdut.go. Zero-volt bench
* sources, outside the IP's blocks, carry the output (GOD) to port GOA and GO to port FBP.
.subckt eng_afe_open VDD VSS INP INN OUT RANGE IBIAS CMO1 CMO2 CMO3 SG1 SG2 SG3 GOA FBP
Xcore VDD VSS INP INN OUT RANGE IBIAS CMO1 CMO2 CMO3 SG1 SG2 SG3 GOD GO eng_afe_core
Vgo   GOD GOA 0
Vfb   GO  FBP 0
.ends eng_afe_open

* the gain stage's loop alone broken (loop_gain)
* The CMFB loops stay joined inside under eng_afe's names (CM1..CM3), so the start values
* reach them; with bench nets in their place loop_gain's operating point failed at
* fast_hot.
.subckt eng_afe_open_gain VDD VSS INP INN OUT RANGE IBIAS GOA FBP
Xcore VDD VSS INP INN OUT RANGE IBIAS CM1 CM2 CM3 CM1 CM2 CM3 GOD GO eng_afe_core
Vgo   GOD GOA 0
Vfb   GO  FBP 0
.ends eng_afe_open_gain
