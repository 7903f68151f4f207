eng_afe records: the behavioural model under nerve bursts and stimulation artefacts
* ---------------------------------------------------------------------------------------
* records.sp  one long record on the behavioural model
* ---------------------------------------------------------------------------------------
* engafe/records.py writes run.inc (vdd, temperature, the model card, the range level
* rng and the length tstop) and the sampled inputs beside this deck in its run folder.
.include run.inc

* The record, its artefact-free reference and the noise alone run side by side in one
* transient, each on its own drive and model. Run one at a time, they differed by as much
* as the output noise long after an artefact, because ngspice's time points fall
* differently among the input's 10 us samples in each run.
.subckt chain dd cm rng_s out
.include benches/include/drive.spice
* the model has no IBIAS pin: 1 Mohm to VSS takes the bench's 1 uA
Rbias ibias 0 1meg
Nafe  inp inn out range vdd 0 engafe
.ends chain

* inputs: noise and spikes, the differential artefacts on top, the noise alone and the
* common-mode artefacts
Awave  %vd([dref 0])    wave
Aart   %vd([drec dref]) art
Anoise %vd([dnoi 0])    noisewave
Acm    %vd([cmrec 0])   cmwave
Vcm0   cm0 0 dc 0
.model wave      filesource (file="wave.txt" amploffset=[0] amplscale=[1] timeoffset=0
+                            timescale=1 timerelative=false amplstep=false)
.model art       filesource (file="art.txt" amploffset=[0] amplscale=[1] timeoffset=0
+                            timescale=1 timerelative=false amplstep=false)
.model noisewave filesource (file="noise_wave.txt" amploffset=[0] amplscale=[1] timeoffset=0
+                            timescale=1 timerelative=false amplstep=false)
.model cmwave    filesource (file="cm.txt" amploffset=[0] amplscale=[1] timeoffset=0
+                            timescale=1 timerelative=false amplstep=false)

Vrng  rng_s 0 dc {rng}
Xrec  drec cmrec rng_s out_rec chain
Xref  dref cm0   rng_s out_ref chain
Xnoi  dnoi cm0   rng_s out_noi chain

* output on the input's 10 us grid
.options interp
.tran 10u {tstop} 0 10u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out_rec out_ref out_noi drec cmrec n.xrec.nafe#ngo n.xref.nafe#ngo
run
let go_rec = v(n.xrec.nafe#ngo)
let go_ref = v(n.xref.nafe#ngo)
wrdata record.txt v(out_rec) v(out_ref) v(out_noi) v(drec) v(cmrec) go_rec go_ref
.endc
.end
