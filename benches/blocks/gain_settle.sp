* gain_settle: settles the gain-stage bench circuit from zero charge and writes its node
* ---------------------------------------------------------------------------------------
* gain_settle.sp  start values for the gain-stage decks
* ---------------------------------------------------------------------------------------
* Run it first, at the same corner (same .lib section), in the same run folder, for
* gain_ac.sp, gain_loop.sp and gain_noise.sp.
.lib corners.lib tt
.include biasstub.spice
.include ../../spice/gain.spice
.include gain_tb_circuit.sp
.option method=gear

.control
set num_threads=1
save v(GOH1) v(GOL1) v(VREF)

* operating point in the reset mode: FS high at DC for this run only
* XN and XP are held at DC only by femtoampere pseudo-resistors inside a loop of ~1e8
* gain, so from a cold start the operating-point search (gmin and source stepping) folds
* and fails at some corners. In the reset mode (FS high: XP tied to VREF, XN to FB, the
* OTA a follower) the operating point is well posed; the transient then releases FS at
* 1 ms as the chip does, and its end state at 5 ms is a starting point from which the
* normal-mode operating point converges. At slow_cold and slow_hot the reset-mode search
* also fails and ngspice's transient operating point supplies the start; the 1 ms of
* reset that follows makes the end state the same.
alter VFS dc=$&@VDD[dc]
alter VFSB dc=0
tran 10u 5m 0 20u
let nn = length(time) - 1
let goh = 1000*(v(GOH1)[nn] - v(VREF)[nn])
let gol = 1000*(v(GOL1)[nn] - v(VREF)[nn])
echo "---- gain_settle results ----"
let tend = time[nn]
echo "settle_end_s = $&tend"
echo "go_minus_vref_high_5ms_mv = $&goh"
echo "go_minus_vref_low_5ms_mv = $&gol"

* node voltages as .nodeset lines in gain_ns.inc
wrnodev gain_settle.ic
shell cp gain_settle.ic gain_ns.inc
shell sed -i s/^.ic/.nodeset/ gain_ns.inc
echo "nodesets written to gain_ns.inc"
.endc
.end
