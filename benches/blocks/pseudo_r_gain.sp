* pseudo_r_gain: the gain stage's feedback pseudo-resistor alone, R at 0, 27 and 70 C
* ---------------------------------------------------------------------------------------
* pseudo_r_gain.sp  the gain stage's feedback pseudo-resistor alone
* ---------------------------------------------------------------------------------------
* The corner's MOS section and vdd come from the .lib line; the temperature is swept here.
.lib corners.lib tt
* The currents are femtoamperes, so abstol and gmin are lowered until the solver's
* tolerances and junction shunts are far below them.
.option abstol=1e-19 gmin=1e-19

* the element of spice/gain.spice (XRN1/XRN2, XRP1/XRP2)
.subckt prg a b
XR1 m a a a sg13_hv_pmos w=0.3u l=30u
XR2 m b b b sg13_hv_pmos w=0.3u l=30u
.ends prg

* at VDD/2 (VREF); +-0.8 V across it is GO's largest swing, and the current there shows
* how far it stays from conducting
VB b 0 {vdd/2}
VP p 0 dc {vdd/2} ac 1
VL l 0 {vdd/2+0.8}
VM mm 0 {vdd/2-0.8}
X1 p b prg
X3 l b prg
X4 mm b prg
.nodeset v(x1.m)={vdd/2} v(x3.m)={vdd/2} v(x4.m)={vdd/2}

.control
set num_threads=1
echo "---- pseudo_r_gain results ----"
* small-signal R at zero bias from an AC analysis at 1 mHz, R = 1/Re(Y)

* 0 C
option temp=0
op
let ipl = -1e15*i(VL)
let iml = 1e15*i(VM)
echo "i_plus0v8_0c_fa = $&ipl"
echo "i_minus0v8_0c_fa = $&iml"
ac lin 1 1m 1m
let r = 1/real(-i(VP))
let rt = r/1e12
let fc = 1/(2*pi*r*50e-15)
echo "r_0c_tohm = $&rt"
echo "corner_on_c0_0c_hz = $&fc"

* 27 C
option temp=27
op
let ipl = -1e15*i(VL)
let iml = 1e15*i(VM)
echo "i_plus0v8_27c_fa = $&ipl"
echo "i_minus0v8_27c_fa = $&iml"
ac lin 1 1m 1m
let r = 1/real(-i(VP))
let rt = r/1e12
let fc = 1/(2*pi*r*50e-15)
echo "r_27c_tohm = $&rt"
echo "corner_on_c0_27c_hz = $&fc"

* 70 C
option temp=70
op
let ipl = -1e15*i(VL)
let iml = 1e15*i(VM)
echo "i_plus0v8_70c_fa = $&ipl"
echo "i_minus0v8_70c_fa = $&iml"
ac lin 1 1m 1m
let r = 1/real(-i(VP))
let rt = r/1e12
let fc = 1/(2*pi*r*50e-15)
echo "r_70c_tohm = $&rt"
echo "corner_on_c0_70c_hz = $&fc"
.endc
.end
