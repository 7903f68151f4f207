* buffer_ac: design-aid bench of the buffer alone (F1): GO driven by an ideal source (the
* ---------------------------------------------------------------------------------------
* buffer_ac.sp  the buffer alone, gain and high-pass corner
* ---------------------------------------------------------------------------------------
.lib corners.lib tt
.include biasstub.spice
.include ../../spice/buffer.spice
.option method=gear reltol=1e-4

* GO from an ideal source (the gain stage's output), OUT into the bench's 5 pF
Vdd vdd 0 {vdd}
Xb vdd 0 vbn vbnc vbp vbpc itop vref vb fs fsb biasstub
Vti itop 0 1
Vgo go 0 dc {vdd/2} ac 1
Xbuf vdd 0 go out vb vbn vbnc vbp vbpc buffer
Cl out 0 5p
.control
set num_threads=1

* OUT's level and the block's current
op
* the stub draws 18 uA (ideal ITOP) and 0.2 uA (its two reference diodes) from vdd
let ibuf=(-i(vdd)-18.2e-6)*1e6
echo "buffer_current_ua = $&ibuf"
echo "out_v = $&v(out)"
echo "vb_v = $&v(vb)"

* gain at 1 kHz and the -3 dB points, the lower one the high-pass corner
ac dec 40 1 100meg
let gdb=db(v(out))
meas ac g1k find vm(out) at=1k
meas ac gmax max gdb
let lvl=gmax-3.0103
meas ac flo when gdb=lvl rise=1
meas ac fhi when gdb=lvl fall=last
echo "buffer_gain_1k = $&g1k   (plan 0.95)"
echo "buffer_flo_hz = $&flo   (plan ~100)"
echo "buffer_fhi_hz = $&fhi"
.endc
.end
