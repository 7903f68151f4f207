eng_afe stack_noise: input-referred noise of the input stage alone at 1 kHz
* ---------------------------------------------------------------------------------------
* stack_noise.sp  noise of the stack, loaded by the summer
* ---------------------------------------------------------------------------------------
.include spice/eng_afe.spice
.include benches/include/drive.spice
.include benches/include/dcaid.spice
.include benches/include/aid_ac.spice
.include benches/include/nodeset.spice

* the whole circuit, so that the summer loads the stack and the bias feeds it as in the
* product
Vd   dd 0 dc 0 ac 1
Vcm  cm 0 dc 0
Vrng rng_s 0 dc {vdd}
Xdut vdd 0 inp inn out range ibias eng_afe

* sum of the pair outputs, a noiseless bench probe (the summer forms the same sum)
Bsum  ssum  0 v = v(xdut.xcore.out1p) - v(xdut.xcore.out1n) + v(xdut.xcore.out2p)
+                 - v(xdut.xcore.out2n) + v(xdut.xcore.out3p) - v(xdut.xcore.out3n)
Rsum ssum 0 1meg noisy=0

* referred to the differential source, the two 200 ohm source resistors included
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(ssum) vd dec 20 10 100k
setplot noise1
wrdata stack_noise.txt inoise_spectrum
.endc
.end
