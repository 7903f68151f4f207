# eng_afe: blocks, ports and the bias contract

The front end is built from the five blocks of `spice/`, and the top netlist
`spice/eng_afe.spice` wires them exactly as described here. Every device is an sg13_hv
device of IHP SG13G2, and rppd, rhigh, cap_cmim and cparasitic come from the kit. Figures
marked ~ are estimates, not simulations.

## 1. Supply and corners

VDD is 3.0 to 3.6 V (regulated) and VSS is 0, over 0 to 70 C. The five corners are those
of the lock, as the following table lists.

| corner | devices | resistors and capacitors | VDD | temperature |
|---|---|---|---|---|
| tt | tt | typical | 3.3 V | 27 C |
| slow_cold | ss | wcs | 3.0 V | 0 C |
| slow_hot | ss | wcs | 3.0 V | 70 C |
| fast_cold | ff | bcs | 3.6 V | 0 C |
| fast_hot | ff | bcs | 3.6 V | 70 C |

## 2. Bias lines

The bias lines are made in `bias` and used by every block. A block makes its own currents
from two unit cascode cells and these four lines only. The unit cells are given in the
following table, where k is the multiple written as `m=k`.

| cell | devices | gives |
|---|---|---|
| NMOS unit sink | `XMN d VBN VSS VSS sg13_hv_nmos w=1u l=10u m=k` and `XMNC out VBNC d VSS sg13_hv_nmos w=1u l=2u m=k` | k x 0.1 uA into `out`, for out >= VSS + 0.45 V |
| PMOS unit source | `XMP d VBP VDD VDD sg13_hv_pmos w=2u l=10u m=k` and `XMPC out VBPC d VDD sg13_hv_pmos w=2u l=2u m=k` | k x 0.1 uA out of `out`, for out <= VDD - 0.45 V |

VBNC sits about 0.25 V above VBN and VBPC about 0.25 V below VBP (a wide-swing cascode).
Devices that must match each other are separate instances, because an `m` copy shares one
mismatch draw.

The other outputs of `bias` are listed in the following table.

| pin | function |
|---|---|
| ITOP | 18 uA (+-3%) out of `bias` into the stack's top node, for that node from 1.0 V up to VDD - 0.30 V |
| VREF | ~1.45 V at tt (1.30-1.60 V over the corners), referred to VSS: a unit current from the mirrors into an rppd string, so that it does not follow VDD (design review R16). The gain stage's reference (a gate, pseudo-resistor wells and the far plates of its capacitors), filtered by 10 pF |
| VB | ~0.95 V at tt (0.85-1.05 V), referred to VSS in the same way: the buffer's high-pass bias node (one rhigh end), from a string of its own, because one shared with VREF closed a positive loop around the gain stage through the buffer's high-pass |
| FS, FSB | fast-settle. A VSS-referred detector (an rhigh divider of VDD against the VREF string's tap, with hysteresis) releases a timer when VDD rises above 2.32-2.86 V with IBIAS at its 1 uA (the thresholds scale with IBIAS); FS = VDD and FSB = VSS until ~15.5 ms after that (15.3-15.8 ms over the corners), then FS = VSS and FSB = VDD. VDD falling below 2.18-2.68 V resets the timer and re-arms fast-settle (design review R15). Each line is driven through 3 Mohm of rhigh into 2.26 pF, so its edges take 13-30 us (design review R17) |

## 3. Current budget

The budget at tt (3.3 V, 27 C) is 30 uA in total, IBIAS included. The following table
gives each block's share in uA.

| block | current |
|---|---|
| IBIAS (the bench's reference, counted) | 1.0 |
| stack, ITOP | 18.0 |
| stack, replicas and CMFB amplifiers | <= 1.2 |
| summer | <= 2.5 |
| gain | <= 2.5 (tail 2.0, output 0.5) |
| buffer | <= 1.0 |
| bias (mirrors, VREF and VB strings, detector, timer) | <= 1.1 (1.10 at tt) |
| total | <= 27.3 |

## 4. stack (`spice/stack.spice`)

    .subckt stack VDD VSS INP INN OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N ITOP FS FSB
    +             CMO1 CMO2 CMO3 SG1 SG2 SG3 VBN VBNC VBP VBPC

Three complementary pairs are placed in series between ITOP (top) and VSS. In pair i the
PMOS pair has its sources at S_Pi with its wells tied to S_Pi, and the NMOS pair has its
sources at S_Ni with its bulk at VSS. The drains are joined at OUTiP and OUTiN, and rppd
loads run OUTiP-Mi-OUTiN, whose midpoint Mi is the common-mode sense. Below S_Ni a series
device carries the whole current to S_P(i+1), or to VSS for i = 3. Its gate SGi is driven
by the CMFB amplifier of pair i, whose output is CMOi. CMOi and SGi are joined in the top
netlist only, and the loop_cmfb bench breaks the loop there. Every gate is AC-coupled from
INP or INN by its own cap_cmim (12 in all) and held at a replica bias level through a
pseudo-resistor. FS closes hv switches that tie each gate to its bias level.

The gain of each pair is ~20, input divider included. The CMFB reference of pair i is the
middle of its own span (two equal rhigh between S_Pi and S_Ni). The following table gives
the level plan at 3.0 V, ss, 0 C (~).

| node | level | set by |
|---|---|---|
| S_P1 | VDD - 0.45 | pair 1 PMOS replica, its source 0.45 V below VDD (ITOP's 0.30 V of headroom plus 0.15 V so that S_P1 can follow a +150 mV input common mode) |
| gates of pair 1 NMOS | VDD - ~0.05 | pair 1 NMOS replica, drain and gate near VDD |
| S_N1 | VDD - 0.05 - Vgs_n(Vsb ~1.9) ~ 1.93 | |
| S_P2 | S_N1 - 0.10 | series device 1 (PMOS, triode, well tied to S_N1) |
| S_N3 | 0.30 | series device 3 (NMOS to VSS, its own replica level), with the authority to follow the input common mode by +-150 mV |
| S_P3 | gate bias ~0.35 + Vsg ~ 1.07 | pair 3 PMOS replica |
| S_N2 | S_P3 + 0.10 | series device 2 (NMOS, triode) |
| pair 2 | takes the spare, which grows with VDD | |

## 5. summer (`spice/summer.spice`)

    .subckt summer VDD VSS OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N SUMP SUMN FS FSB VBN VBNC VBP VBPC

The summer's own gain is 1.98 (0.66 per pair, a current ratio). The coupling capacitors
Cc are inside the block. The summer is loaded by the gain stage's input capacitors Cin3
(14.5 pF on each of SUMP and SUMN).

## 6. gain (`spice/gain.spice`)

    .subckt gain VDD VSS SUMP SUMN RANGE GO FB VREF FS FSB VBN VBNC VBP VBPC

The gain stage is a capacitive-feedback OTA. Cin3 = 290 C0 runs from SUMP to the OTA's
inverting input and from SUMN to its non-inverting input. Cf runs from FB to the inverting
input and from VREF to the non-inverting one, and is C0 = 50 fF in high range (RANGE =
VDD, gain 290) or 10 C0 in low range (RANGE = VSS, gain 29). FB is joined to GO in the top
netlist only, and the loop_gain bench breaks it there. A pseudo-resistor of >= 2 Tohm at
70 C across each Cf holds the DC level.

While FS is high, and for ~0.9 ms after, FS ties the OTA's non-inverting input to VREF and
shorts Cf, so the gain stage releases after the stack and the summer. The same reset is
applied for ~1 ms after each RANGE edge, so that a range change restarts GO from VREF
instead of multiplying its offset by 10. GO drives the buffer.

## 7. buffer (`spice/buffer.spice`)

    .subckt buffer VDD VSS GO OUT VB VBN VBNC VBP VBPC

Chp (cap_cmim) runs from GO to the follower's gate and Rhp (rhigh) from that gate to VB.
Their RC of 1.6 ms (~100 Hz) sets the lower band edge. A class-A PMOS source follower,
with its well tied to its source OUT, drives the bench's 5 pF at 1 uA.

## 8. bias (`spice/bias.spice`)

    .subckt bias VDD VSS IBIAS ITOP VREF VB FS FSB VBN VBNC VBP VBPC

IBIAS takes 1 uA from the bench, sourced from VDD into the pin, into an NMOS cascode diode.
IBIAS must deliver its 1 uA as soon as the pin's headroom to VDD allows, through every
power-up and dip, as a current source with compliance to VDD does. A reference that rises
with a slow supply lowers the detector's thresholds, so fast-settle ends before VDD is up,
and the gain then fails its row after a 100 ms ramp.

## 9. Design-aid block benches

`benches/blocks/` holds plain ngspice decks that simulate one block loaded by its next
stage (`.lib corners.lib tt`, or another corner's section), with `biasstub.spice`
standing in for `bias`. They are design aids and feed the model, and they are not
signoff's benches. A deck is run with `cd benches/blocks && ngspice -b DECK.sp`.

## 10. Held nodes

A held node is one that only pseudo-resistors or off devices hold at DC. The kit's MOS
model has no well-to-substrate junction, so every n-well is written into its block as the
kit's diode (isolbox with its inner p-well joined to the n-well, which leaves the n-well
to substrate junction; signoff's schematic reader rejects ddnwpsub itself, see
signoff/pending), sized from the planned well, in the gain stage and the buffer. No
n-well sits on a held node of the gain stage: each of its held nodes' p+ diffusions sits
in a well at the node's own level, where it is at zero bias. The summer's pseudo-resistors
still carry their wells on the coupled gates: moving them to VSB, with every summer well's
junction written in, made the ramp bench's transient stop where the supply returns after
a dip at fast_cold and fast_hot and run out of time at tt (doc/design-notes.md, section
15), and that change was taken back (signoff/pending).
The following table lists every held node, what holds it and what leaks into it.

| block | node | held by | leaks into it | aid-free level |
|---|---|---|---|---|
| gain | XN | two 0.3u/30u PMOS in series (RMN between) to FB, wells at VREF and FB | p+ diffusions of XRN2 and XS1N at zero bias (wells at VREF), the OTA's gate | row held_gain |
| gain | XP | two 0.3u/30u PMOS in series (RMP between) to VREF, wells at VREF | p+ diffusions of XRP2 and XS1P at zero bias (wells at VREF), the OTA's gate | row held_gain |
| gain | RMN, RMP | the same two off PMOS | p+ diffusions in wells at FB and VREF | not judged: its level sets only the hold's resistance |
| summer | G1P ... G3N | one 10u/1u diode-connected PMOS each to VSB, with its n-well on the gate (its junction to the substrate not yet written in) | that well's junction, the fast-settle NMOS's n+ drain to the substrate (reverse biased ~0.7 V), the input pair's gate | row held_summer, without the well's junction (signoff/pending) |
| stack | GP1a ... GN3b | one 1u/4u PMOS each (stack_pr) to its level node, well at the level | p+ drain at ~zero bias, the fast-settle switch (PMOS with its well at the level, or NMOS whose n+ drain is reverse biased to the substrate), the input device's gate | not a row: see below |

The rows judge the gain stage, whose inputs were the worst case (design review R14), and
the summer. Each is a block deck (benches/held_gain.sp, held_summer.sp) with the bias block
and the next stage as load. The stack's gates have no row, because at block level its
CMFB loops need the power-up for an operating point, and a first deck that reached it
through a transient from zero had not finished in 30 minutes. The drawn stack's netlist
holds no well junction, because Magic extracts no n-well diode and a diode written into
the schematic alone would fail LVS. Every stack well sits on a node that carries at least
0.1 uA (a pair's source, a level node, VDD), where a junction of picoamperes is below
1e-5 of the current. Both are listed in signoff/pending until the stack is redrawn.

The buffer's follower gate (HPG) is held by Rhp, 74 Mohm of rhigh to VB, and is not a held
node in this sense. The bias block's timer node X is charged by design.
