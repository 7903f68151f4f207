* ---------------------------------------------------------------------------------------
* aid_tran.spice  operating-point aid for transient benches
* ---------------------------------------------------------------------------------------

* An ideal bench switch of 1 ohm, closed while aidctl is high. The deck drives aidctl with
* `Vaidctl aidctl 0 pwl(0 1 1n 0)`, so the switch is closed in the operating point and open
* (roff = 1e20 ohm) from 1 ns on, and the transient runs on the IP alone.
* No series resistor: with 1 Gohm in series the whole circuit's operating point failed
* (gmin and source stepping) and fell back to a transient one that restarted fast-settle
* (benches/tone.sp at tt).
.subckt aid A B CTL
S1 A B CTL 0 swaid
.model swaid sw vt=0.5 vh=0.1 ron=1 roff=1e20
.ends aid
