* gain_ac: gain of the gain stage at 1 kHz, SUMP-SUMN to GO, both ranges, and the -3 dB points
* ---------------------------------------------------------------------------------------
* gain_ac.sp  gain and band edges of the gain stage, both ranges
* ---------------------------------------------------------------------------------------
* Run gain_settle.sp first at the same corner in the same folder: its gain_ns.inc gives
* the operating point search its starting values. For another corner copy both decks
* and change the section name of the .lib line.
.lib corners.lib tt
.include biasstub.spice
.include ../../spice/gain.spice
* copies H1 (high range) and L1 (low range): SUMP/SUMN through 80 kohm with +-0.5 V of
* differential AC, GO into 20 pF / 80 Mohm and 2 pF, FB = GO
.include gain_tb_circuit.sp
.include gain_tb_opaid.sp
.include gain_ns.inc

.control
set num_threads=1
echo "---- gain_ac results ----"

* +-0.5 V of differential AC on both copies
alter VSPH1 acmag=0.5
alter VSNH1 acmag=0.5
alter VSNH1 acphase=180
alter VSPL1 acmag=0.5
alter VSNL1 acmag=0.5
alter VSNL1 acphase=180

* levels and currents
op
let goh = 1000*(v(GOH1) - v(VREF))
let gol = 1000*(v(GOL1) - v(VREF))
let idd = -1e6*i(VDDH1)
let iddl = -1e6*i(VDDL1)
echo "go_minus_vref_high_op_mv = $&goh"
echo "go_minus_vref_low_op_mv = $&gol"
echo "idd_gain_high_ua = $&idd"
echo "idd_gain_low_ua = $&iddl"

* The printed flo (sub-0.1 Hz) is set at 0 and 27 C by the 1e14 ohm operating-point aid
* of gain_tb_opaid.sp; the pseudo-resistor's own corner on C0 is in pseudo_r_gain.sp.
ac dec 20 1e-4 10meg

* high range
let g = mag(v(GOH1)/(v(SUMPH1)-v(SUMNH1)))
meas ac g1k find g at=1000
meas ac gmax max g from=10 to=10k
let g3 = gmax/sqrt(2)
meas ac flo when g=g3 rise=1
meas ac fhi when g=g3 fall=last
let gdb = 20*log10(g1k)
echo "gain_high_1k = $&g1k   (plan 290)"
echo "gain_high_1k_db = $&gdb   (plan 49.25)"
echo "flo_high_hz = $&flo"
echo "fhi_high_hz = $&fhi"

* low range
let g = mag(v(GOL1)/(v(SUMPL1)-v(SUMNL1)))
meas ac g1k find g at=1000
meas ac gmax max g from=10 to=10k
let g3 = gmax/sqrt(2)
meas ac flo when g=g3 rise=1
meas ac fhi when g=g3 fall=last
let gdb = 20*log10(g1k)
echo "gain_low_1k = $&g1k   (plan 29)"
echo "gain_low_1k_db = $&gdb   (plan 29.25)"
echo "flo_low_hz = $&flo"
echo "fhi_low_hz = $&fhi"
.endc
.end
