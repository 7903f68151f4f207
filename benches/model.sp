eng_afe model: the behavioural model's gain, band edges and input noise
* ---------------------------------------------------------------------------------------
* model.sp  the Verilog-A model in the specification's drive
* ---------------------------------------------------------------------------------------
* model/bench.py puts the run's header and its model.inc card after the title line

* drive: 200 ohm each side, noisy; RANGE through 10 kohm; 5 pF load
Vdd  vdd 0 {vdd}
Vd   dd 0 dc 0 ac 1
Vcm  cm 0 dc 0
Ep   inp_s cm dd 0 0.5
En   inn_s cm dd 0 -0.5
Rsp  inp_s inp   200
Rsn  inn_s inn   200
Vrng rng_s 0     dc {vdd}
Rrng rng_s range 10k
Cl   out   0     5p
Nafe  inp   inn   out range vdd 0 engafe

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

ac dec 20 10m 1meg
wrdata model_va_ac_high.txt v(out)
noise v(out) vd dec 20 10 100k
setplot previous
wrdata model_va_noise.txt inoise_spectrum

alter vrng dc=0
ac dec 20 10m 1meg
wrdata model_va_ac_low.txt v(out)
.endc
.end
