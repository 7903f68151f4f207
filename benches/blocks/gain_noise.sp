* gain_noise: input-referred noise of the gain stage (OTA, pseudo-resistors, switches), both ranges
* ---------------------------------------------------------------------------------------
* gain_noise.sp  input-referred noise of the gain stage, both ranges
* ---------------------------------------------------------------------------------------
* Run gain_settle.sp first at the same corner in the same folder (gain_ns.inc).
.lib corners.lib tt
.include biasstub.spice
.include ../../spice/gain.spice
* copies H1 and L1; the 80 kohm source resistors stand for the summer's diode loads and
* are noiseless here, their noise being the summer's budget
.include gain_tb_circuit.sp
.include gain_tb_opaid.sp
.include gain_ns.inc

.control
set num_threads=1
echo "---- gain_noise results ----"

* Referred to SUMP-SUMN: the noise source is VSP alone (SUMN held at 0.7 V), which has
* the same gain as a unit differential drive. The figure includes the noise gain
* (Cin3 + Cf + Cp)/Cin3 of the OTA's own noise.
alter VSPH1 acmag=1
alter VSPL1 acmag=1

* high range, 50 points a decade from 100 Hz: index 0 = 100 Hz, 50 = 1 kHz, 100 = 10 kHz
noise v(GOH1) VSPH1 dec 50 100 100k
setplot noise1
let innv = 1e9*inoise_spectrum
let onuv = 1e6*onoise_spectrum
let f1 = frequency[50]
let in100 = innv[0]
let in1k = innv[50]
let in10k = innv[100]
let out1k = onuv[50]
echo "check_frequency_hz = $&f1"
echo "in_100hz_high_nv = $&in100"
echo "in_1k_high_nv = $&in1k   (budget 40)"
echo "in_10k_high_nv = $&in10k"
echo "out_1k_high_uv = $&out1k"

* low range
noise v(GOL1) VSPL1 dec 50 100 100k
setplot noise3
let innv = 1e9*inoise_spectrum
let in1k = innv[50]
let in10k = innv[100]
echo "in_1k_low_nv = $&in1k"
echo "in_10k_low_nv = $&in10k"
.endc
.end
