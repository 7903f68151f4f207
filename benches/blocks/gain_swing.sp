* gain_swing: linearity of GO at 1 kHz: +-0.5 V and +-0.8 V in low range, +-0.5 V in high range
* ---------------------------------------------------------------------------------------
* gain_swing.sp  linearity of GO at 1 kHz
* ---------------------------------------------------------------------------------------
.lib corners.lib tt
.include biasstub.spice
.include ../../spice/gain.spice
.param fs=1k
* differential peak = target / gain, gains from gain_ac.sp at tt
.param ampa={0.5/28.96} ampb={0.8/28.96} ampc={0.5/283.5}

VDD VDD 0 {vdd}
XB VDD 0 VBN VBNC VBP VBPC ITOP VREF VB FSX FSBX biasstub
VTOP ITOP 0 1.5
* 1 Gohm helpers on the stub's mirror gates (see gain_tb_circuit.sp)
RBN VBN 0 1g
RBP VBP VDD 1g
* operating point with FS high (reset mode), FS released at 1 ms; as in gain_range.sp the
* slow corners start from ngspice's transient operating point
VFS FS 0 pwl(0 {vdd} 1m {vdd} 1.001m 0)
VFSB FSB 0 pwl(0 0 1m 0 1.001m {vdd})
VRH RGH 0 {vdd}
RRH RGH RANGEH 10k
VRL RGL 0 0
RRL RGL RANGEL 10k

* SUMP/SUMN through 80 kohm from 0.7 V sources carrying opposite halves of a 1 kHz sine
* from 5 ms; loads as in gain_ac.sp (20 pF / 80 Mohm, 2 pF)
* copy A: low range, 0.5 V peak at GO
XGA VDD 0 SUMPA SUMNA RANGEL GOA GOA VREF FS FSB VBN VBNC VBP VBPC gain
VSPA SPA 0 sin(0.7 {ampa/2} {fs} 5m)
VSNA SNA 0 sin(0.7 {-ampa/2} {fs} 5m)
RSPA SPA SUMPA 80k
RSNA SNA SUMNA 80k
CHPA GOA XA 20p
RHPA XA VREF 80meg
CGOA GOA 0 2p

* copy B: low range, 0.8 V peak
XGB VDD 0 SUMPB SUMNB RANGEL GOB GOB VREF FS FSB VBN VBNC VBP VBPC gain
VSPB SPB 0 sin(0.7 {ampb/2} {fs} 5m)
VSNB SNB 0 sin(0.7 {-ampb/2} {fs} 5m)
RSPB SPB SUMPB 80k
RSNB SNB SUMNB 80k
CHPB GOB XB 20p
RHPB XB VREF 80meg
CGOB GOB 0 2p

* copy C: high range, 0.5 V peak
XGC VDD 0 SUMPC SUMNC RANGEH GOC GOC VREF FS FSB VBN VBNC VBP VBPC gain
VSPC SPC 0 sin(0.7 {ampc/2} {fs} 5m)
VSNC SNC 0 sin(0.7 {-ampc/2} {fs} 5m)
RSPC SPC SUMPC 80k
RSNC SNC SUMNC 80k
CHPC GOC XC 20p
RHPC XC VREF 80meg
CGOC GOC 0 2p

.option gmin=1e-17 method=gear

.control
set num_threads=1
save v(GOA) v(GOB) v(GOC) v(VREF)
tran 2u 15m 0 2u
echo "---- gain_swing results ----"

* harmonics 1-5 of GO over 10-15 ms (five periods) give the THD
* copy A
let g = v(GOA) - v(VREF)
meas tran pkA max g from=10m to=15m
meas tran nkA min g from=10m to=15m
let s1 = g*sin(2*pi*1e3*time)
let c1 = g*cos(2*pi*1e3*time)
meas tran is1 integ s1 from=10m to=15m
meas tran ic1 integ c1 from=10m to=15m
let s2 = g*sin(2*pi*2e3*time)
let c2 = g*cos(2*pi*2e3*time)
meas tran is2 integ s2 from=10m to=15m
meas tran ic2 integ c2 from=10m to=15m
let s3 = g*sin(2*pi*3e3*time)
let c3 = g*cos(2*pi*3e3*time)
meas tran is3 integ s3 from=10m to=15m
meas tran ic3 integ c3 from=10m to=15m
let s4 = g*sin(2*pi*4e3*time)
let c4 = g*cos(2*pi*4e3*time)
meas tran is4 integ s4 from=10m to=15m
meas tran ic4 integ c4 from=10m to=15m
let s5 = g*sin(2*pi*5e3*time)
let c5 = g*cos(2*pi*5e3*time)
meas tran is5 integ s5 from=10m to=15m
meas tran ic5 integ c5 from=10m to=15m
let a1 = 400*sqrt(is1^2 + ic1^2)
let thd = 100*400*sqrt(is2^2+ic2^2+is3^2+ic3^2+is4^2+ic4^2+is5^2+ic5^2)/a1
let pkv = pkA
let nkv = nkA
echo "low_0v5_fund_peak_v = $&a1"
echo "low_0v5_go_max_minus_vref_v = $&pkv"
echo "low_0v5_go_min_minus_vref_v = $&nkv"
echo "low_0v5_thd_pct = $&thd"

* copy B
let g = v(GOB) - v(VREF)
meas tran pkB max g from=10m to=15m
meas tran nkB min g from=10m to=15m
let s1 = g*sin(2*pi*1e3*time)
let c1 = g*cos(2*pi*1e3*time)
meas tran is1 integ s1 from=10m to=15m
meas tran ic1 integ c1 from=10m to=15m
let s2 = g*sin(2*pi*2e3*time)
let c2 = g*cos(2*pi*2e3*time)
meas tran is2 integ s2 from=10m to=15m
meas tran ic2 integ c2 from=10m to=15m
let s3 = g*sin(2*pi*3e3*time)
let c3 = g*cos(2*pi*3e3*time)
meas tran is3 integ s3 from=10m to=15m
meas tran ic3 integ c3 from=10m to=15m
let s4 = g*sin(2*pi*4e3*time)
let c4 = g*cos(2*pi*4e3*time)
meas tran is4 integ s4 from=10m to=15m
meas tran ic4 integ c4 from=10m to=15m
let s5 = g*sin(2*pi*5e3*time)
let c5 = g*cos(2*pi*5e3*time)
meas tran is5 integ s5 from=10m to=15m
meas tran ic5 integ c5 from=10m to=15m
let a1 = 400*sqrt(is1^2 + ic1^2)
let thd = 100*400*sqrt(is2^2+ic2^2+is3^2+ic3^2+is4^2+ic4^2+is5^2+ic5^2)/a1
let pkv = pkB
let nkv = nkB
echo "low_0v8_fund_peak_v = $&a1"
echo "low_0v8_go_max_minus_vref_v = $&pkv"
echo "low_0v8_go_min_minus_vref_v = $&nkv"
echo "low_0v8_thd_pct = $&thd"

* copy C
let g = v(GOC) - v(VREF)
meas tran pkC max g from=10m to=15m
meas tran nkC min g from=10m to=15m
let s1 = g*sin(2*pi*1e3*time)
let c1 = g*cos(2*pi*1e3*time)
meas tran is1 integ s1 from=10m to=15m
meas tran ic1 integ c1 from=10m to=15m
let s2 = g*sin(2*pi*2e3*time)
let c2 = g*cos(2*pi*2e3*time)
meas tran is2 integ s2 from=10m to=15m
meas tran ic2 integ c2 from=10m to=15m
let s3 = g*sin(2*pi*3e3*time)
let c3 = g*cos(2*pi*3e3*time)
meas tran is3 integ s3 from=10m to=15m
meas tran ic3 integ c3 from=10m to=15m
let s4 = g*sin(2*pi*4e3*time)
let c4 = g*cos(2*pi*4e3*time)
meas tran is4 integ s4 from=10m to=15m
meas tran ic4 integ c4 from=10m to=15m
let s5 = g*sin(2*pi*5e3*time)
let c5 = g*cos(2*pi*5e3*time)
meas tran is5 integ s5 from=10m to=15m
meas tran ic5 integ c5 from=10m to=15m
let a1 = 400*sqrt(is1^2 + ic1^2)
let thd = 100*400*sqrt(is2^2+ic2^2+is3^2+ic3^2+is4^2+ic4^2+is5^2+ic5^2)/a1
let pkv = pkC
let nkv = nkC
echo "high_0v5_fund_peak_v = $&a1"
echo "high_0v5_go_max_minus_vref_v = $&pkv"
echo "high_0v5_go_min_minus_vref_v = $&nkv"
echo "high_0v5_thd_pct = $&thd"
.endc
.end
