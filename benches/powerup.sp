eng_afe powerup: the whole circuit from zero charge to its own operating state
* ---------------------------------------------------------------------------------------
* powerup.sp  power-up that gives each run its start values
* ---------------------------------------------------------------------------------------
.include spice/eng_afe.spice
.include benches/include/dcaid.spice
.include benches/include/aid_tran.spice

* The aids stay closed throughout, so the end state is the aided circuit's own, and a
* bench's Newton iteration then starts next to the solution it must find. The start-up
* bench is the unaided power-up.
Vaidctl aidctl 0 dc 1

* supply ramp from zero charge
Vdd     vdd 0 pwl(0 0 1m {vdd})
* IBIAS ramps with VDD, with a real source's compliance to VDD (see include/drive.spice)
Bibias vdd ibias i = 1u*min(time/1m, 1)*(1 - exp(-max(v(vdd) - v(ibias), 0)/50m))
Rsp     0     inp   200
Rsn     0     inn   200
Vrng    rng_s 0 pwl(0 0 1m {vdd})
Rrng    rng_s range 10k
Cl      out   0     5p
Xdut    vdd 0 inp inn out range ibias eng_afe

* engafe.bench runs this before every whole-circuit bench, on the run's own header and
* netlist, and takes the IP's node voltages at its end (nodes inside the kit's devices
* included) as the run's .nodeset lines. It runs on past fast-settle's end (16.1-16.6 ms
* after a 1 ms ramp) and the gain stage's delayed release, so that every block is at rest
* when the values are taken. With the aids the gain stage's reset state and its released
* state are the same DC circuit.
.control
set num_threads=1
set filetype=ascii
save all
tran 10u 22m 21.9m 10u uic
write powerup.raw
.endc
.end
