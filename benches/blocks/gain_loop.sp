* gain_loop: return ratio of the gain stage's loop, broken at GO -> FB (Tian's method), both ranges
* ---------------------------------------------------------------------------------------
* gain_loop.sp  return ratio of the gain stage's loop by Tian's method
* ---------------------------------------------------------------------------------------
* Run gain_settle.sp first at the same corner in the same folder (gain_ns.inc).
.lib corners.lib tt
.include biasstub.spice
.include ../../spice/gain.spice
* In each copy Vi and Ii sit between the driver output a = GO and the load input b = FB,
* so the DC loop stays closed. Run 1 (copies H1, L1) has Vi ac 1, run 2 (copies H2, L2)
* Ii ac 1 (Ii injects into b).
.include gain_tb_circuit.sp
.include gain_tb_opaid.sp
.include gain_ns.inc

.control
set num_threads=1
echo "---- gain_loop results ----"
alter ViH1 acmag=1
alter ViL1 acmag=1
alter IiH2 acmag=1
alter IiL2 acmag=1

* The second pass is the reset mode (FS high), in which XN is shorted to FB and the OTA
* is a unity-gain follower loaded by Cin3.
let pass = 0
while pass < 2
  if pass = 1
    alter VFS dc=$&@VDD[dc]
    alter VFSB dc=0
    echo "-- reset mode (FS high) --"
  else
    echo "-- normal mode --"
  end
  ac dec 40 1 100meg

  * high range: D = 1/(i1 v2 - v1 i2), r = D (i2 + 1), T = (D - 1 - r)/(1 + r), and the
  * phase margin is 180 + arg(T), unwrapped from DC, at |T| = 1
  let v1 = v(FBH1)
  let i1 = -i(ViH1)
  let v2 = v(FBH2)
  let i2 = -i(ViH2)
  let dd = 1/(i1*v2 - v1*i2)
  let rr = dd*(i2 + 1)
  let tt = (dd - 1 - rr)/(1 + rr)
  let tmag = mag(tt)
  let tph = 180/pi*cph(tt)
  let tdb = db(tt)
  meas ac t10 find tdb at=10
  meas ac fc when tmag=1 fall=1
  meas ac phc find tph when tmag=1 fall=1
  meas ac phmin min tph from=1 to=10meg
  let pm = 180 + phc
  echo "loop_gain_10hz_high_db = $&t10"
  echo "crossover_high_hz = $&fc"
  echo "pm_high_deg = $&pm"
  echo "min_phase_high_deg = $&phmin"

  * low range
  let v1 = v(FBL1)
  let i1 = -i(ViL1)
  let v2 = v(FBL2)
  let i2 = -i(ViL2)
  let dd = 1/(i1*v2 - v1*i2)
  let rr = dd*(i2 + 1)
  let tt = (dd - 1 - rr)/(1 + rr)
  let tmag = mag(tt)
  let tph = 180/pi*cph(tt)
  let tdb = db(tt)
  meas ac t10 find tdb at=10
  meas ac fc when tmag=1 fall=1
  meas ac phc find tph when tmag=1 fall=1
  meas ac phmin min tph from=1 to=10meg
  let pm = 180 + phc
  echo "loop_gain_10hz_low_db = $&t10"
  echo "crossover_low_hz = $&fc"
  echo "pm_low_deg = $&pm"
  echo "min_phase_low_deg = $&phmin"
  let pass = pass + 1
end
.endc
.end
