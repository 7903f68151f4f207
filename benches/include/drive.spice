* ---------------------------------------------------------------------------------------
* drive.spice  supply, source and load around eng_afe
* ---------------------------------------------------------------------------------------
* The deck defines Vd (the differential input dd), Vcm (the common mode cm) and the
* RANGE source rng_s.

* source resistors make noise unless the deck sets srcnoise=0 (the NEF bench)
.param srcnoise=1

* supply
Vdd  vdd 0 {vdd}

* IBIAS, 1 uA from VDD, counted in the supply current
* It has a real source's compliance to its own supply, as a mirror's output cannot rise
* above VDD. An ideal source lifts the pin onto the clamp junction at VDD + 0.6 V while
* the bias loop is still dead early in a supply ramp.
Bibias vdd ibias i = 1u*(1 - exp(-max(v(vdd) - v(ibias), 0)/50m))

* the specification's source: dd split in two ideal halves around cm, 200 ohm each side
Ep   inp_s cm dd 0 0.5
En   inn_s cm dd 0 -0.5
Rsp  inp_s inp 200 noisy={srcnoise}
Rsn  inn_s inn 200 noisy={srcnoise}

* RANGE through 10 kohm, OUT into 5 pF
Rrng rng_s range 10k
Cl   out   0     5p
