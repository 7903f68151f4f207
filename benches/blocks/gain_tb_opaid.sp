* ---------------------------------------------------------------------------------------
* gain_tb_opaid.sp  operating-point aid for gain_tb_circuit.sp
* ---------------------------------------------------------------------------------------
* Bench only, not part of the IP; included by gain_ac.sp, gain_loop.sp and gain_noise.sp,
* not by gain_settle.sp, whose transient does not need it.
* An ideal, noiseless 1e14 ohm across each half of each pseudo-resistor, reached through
* the block's internal node names. At 0 C the pseudo-resistors carry ~1e-18 A and their
* Jacobian is too weak for Newton's voltage test, so the operating point fails even from
* gain_settle's starting values.
* 1e14 ohm is 7-16x below the pseudo-resistor at 0 C, 1-5x below it at 27 C and 50-200x
* above it at 70 C (pseudo_r_gain.sp, where the pseudo-resistor is measured alone). It
* sets the stage's sub-0.1 Hz lower corner (printed as flo) at 0 and 27 C and changes
* nothing at 10 Hz and above.

* copy H1
RANH1 XGH1.XN FBH1 1e14 noisy=0
RAPH1 XGH1.XP VREF 1e14 noisy=0
RAMNH1 XGH1.RMN FBH1 1e14 noisy=0
RAMPH1 XGH1.RMP VREF 1e14 noisy=0

* copy H2
RANH2 XGH2.XN FBH2 1e14 noisy=0
RAPH2 XGH2.XP VREF 1e14 noisy=0
RAMNH2 XGH2.RMN FBH2 1e14 noisy=0
RAMPH2 XGH2.RMP VREF 1e14 noisy=0

* copy L1
RANL1 XGL1.XN FBL1 1e14 noisy=0
RAPL1 XGL1.XP VREF 1e14 noisy=0
RAMNL1 XGL1.RMN FBL1 1e14 noisy=0
RAMPL1 XGL1.RMP VREF 1e14 noisy=0

* copy L2
RANL2 XGL2.XN FBL2 1e14 noisy=0
RAPL2 XGL2.XP VREF 1e14 noisy=0
RAMNL2 XGL2.RMN FBL2 1e14 noisy=0
RAMPL2 XGL2.RMP VREF 1e14 noisy=0

