eng_afe model_blocks: each block's gain, band edges and own noise, in place
* ---------------------------------------------------------------------------------------
* model_blocks.sp  block responses and block noise for the model
* ---------------------------------------------------------------------------------------
.include spice/eng_afe.spice
.include benches/include/drive.spice
.include benches/include/dcaid.spice
.include benches/include/aid_ac.spice
.include benches/include/nodeset.spice
Vd    dd    0 dc 0 ac 1
Vcm   cm    0 dc 0
Vrng  rng_s 0 dc {vdd}
Xdut  vdd 0 inp inn out range ibias eng_afe

* the three pairs' summed output, a noiseless probe
Bsum  ssum  0 v = v(xdut.xcore.out1p) - v(xdut.xcore.out1n) + v(xdut.xcore.out2p)
+                 - v(xdut.xcore.out2n) + v(xdut.xcore.out3p) - v(xdut.xcore.out3n)
Rsum  ssum  0 1meg noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=ascii

* rest state
op
let out_v = v(out)
let idd = -i(vdd)
wrdata model_op.txt out_v idd

* responses at every block's ports, and noise at each block's output with every
* device's share kept, high range
* Each analysis after the first starts from its own op: a later operating point that
* started from an AC solution failed Newton (loop_gain at fast_cold).
ac dec 10 1u 1meg
let vin  = v(inp) - v(inn)
let vsum = v(xdut.xcore.sump) - v(xdut.xcore.sumn)
let go   = v(xdut.go)
wrdata model_ac_high.txt vin v(ssum) vsum go v(out)

op
noise v(ssum) vd dec 10 100 10k 1
setplot previous
write model_noise_stack.raw
op
noise v(xdut.xcore.sump, xdut.xcore.sumn) vd dec 10 100 10k 1
setplot previous
write model_noise_summer.raw
op
noise v(xdut.go) vd dec 10 100 10k 1
setplot previous
write model_noise_gain.raw
op
noise v(out) vd dec 10 100 10k 1
setplot previous
write model_noise_buffer.raw

* low range
alter vrng dc=0
op
ac dec 10 1u 1meg
let vin  = v(inp) - v(inn)
let vsum = v(xdut.xcore.sump) - v(xdut.xcore.sumn)
let go   = v(xdut.go)
wrdata model_ac_low.txt vin v(ssum) vsum go v(out)

* common mode to OUT, low range
alter vd ac=0
alter vcm ac=1
op
ac dec 10 100 10k
wrdata model_ac_cm.txt v(out)
.endc
.end
