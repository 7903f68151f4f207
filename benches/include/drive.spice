* drive.spice: the bench around eng_afe, included by the decks in benches/.
* Supply from {vdd}; IBIAS: 1 uA sourced from VDD, counted in the supply current; the
* differential input dd (a source of the deck's, Vd) split by two ideal halves around the
* common mode cm (Vcm, the deck's) and fed through 200 ohm on each side, as the
* specification's source; RANGE through 10 kohm from the deck's source rng_s; OUT into 5 pF.
* The source resistors make noise unless the deck sets srcnoise=0 (the NEF bench).
.param srcnoise=1
Vdd vdd 0 {vdd}
* IBIAS: 1 uA from VDD with a real source's compliance to its own supply (a mirror's
* output cannot rise above VDD); an ideal source lifts the pin onto the clamp junction at
* VDD + 0.6 V while the bias loop is still dead early in a supply ramp
Bibias vdd ibias i = 1u*(1 - exp(-max(v(vdd) - v(ibias), 0)/50m))
Ep inp_s cm dd 0 0.5
En inn_s cm dd 0 -0.5
Rsp inp_s inp 200 noisy={srcnoise}
Rsn inn_s inn 200 noisy={srcnoise}
Rrng rng_s range 10k
Cl out 0 5p
