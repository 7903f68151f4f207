* ---------------------------------------------------------------------------------------
* aid_ac.spice  operating-point aid for small-signal benches
* ---------------------------------------------------------------------------------------

* A 1e15 H inductor, a short at DC and open at every frequency the benches measure
* (6e15 ohm at 1 Hz). It makes no noise.
.subckt aid A B CTL
L1   A B 1e15
* The control port is not used; the resistor gives the control net a DC path.
Rctl CTL 0 1meg
.ends aid
