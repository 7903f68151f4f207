* pseudo_r_summer: design-aid bench of the summer's gate pseudo-resistor (F5): one
* ---------------------------------------------------------------------------------------
* pseudo_r_summer.sp  the summer's gate pseudo-resistor at 0, 27 and 70 C
* ---------------------------------------------------------------------------------------
.lib corners.lib tt

* one diode-connected 10u/1u, gate, drain and well at the coupled gate (a), source at
* the bias VSB (b), 10 mV across it
Vb b 0 0.8
Va a 0 0.81
X1 a a b a sg13_hv_pmos w=10u l=1u

* R and the coupling corner on the summer's 20 pF at each temperature
.control
set num_threads=1
foreach t 0 27 70
  option temp=$t
  op
  let r=0.01/(-i(Va))
  let fc=1/(2*3.14159265*r*20e-12)
  echo "r_pseudo_ohm_at_$t = $&r"
  echo "fc_summer_hz_at_$t = $&fc"
end
.endc
.end
