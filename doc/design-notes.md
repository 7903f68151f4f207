# Design notes: failures met, their causes and fixes

The first cut's blocks were designed one at a time against doc/blocks.md, with an ideal
stand-in for the bias block (benches/blocks/biasstub.spice), and then wired. Each entry
below states what failed, why, and what was changed. Every figure names the deck and
corner that made it.

## 1. Summer

- **Operating point did not converge (all corners).** The first gate pseudo-resistors were
  two 1u/10u PMOS diodes back to back (~5e13 ohm at 27 C). ngspice's operating point failed
  (gmin and source stepping) and fell back to a transient operating point, which left the
  coupled gates wherever the ramp had pushed them through the 20 pF coupling capacitors
  (SUMP at 0.18 V instead of 0.63 V and a gain of 77 instead of 1.8, in
  benches/blocks/summer_ac.sp at tt). The cause was the floating middle node between the
  two devices, and with one device and its well at VSB it still failed. The fix is one
  diode-connected PMOS per gate, with gate, drain and well on the gate node.
- **The same at slow_cold only.** With 1u/10u devices (~2e14 ohm at 0 C) the operating
  point failed at 0 C. Bisection with linear resistors showed convergence up to ~1e12 ohm
  at 0 C and failure at 1e13. The fix is 10u/1u (3e12 ohm at 0 C and 1e10 at 70 C, a 0.7 Hz
  corner on 20 pF at 70 C, far below the 100 Hz band edge), which converges at all five
  corners.
- **Noise of 63 nV/rtHz at its input (tt) against ~35 planned.** Per-device contributions
  from .noise showed the bleed sinks (four 1u/10u NMOS unit devices, 40 um2) as the largest
  source, by flicker, followed by the 40u/4u loads. The fix is one 9u/30u bleed device on
  VBN, without a cascode because the outputs sit ~0.6 V above VSS, and 200u/10u loads. This
  gives 52 nV at tt and a gain of 1.80. The thermal floor (~48 nV) is now most of it.

## 2. Buffer

- **High-pass corner at 85 Hz instead of 100 (tt).** Rhp was sized as 80 Mohm by its sheet
  resistance alone, but the strip's ~2.8 pF of capacitance to the substrate and its
  narrower effective width (0.46 um) lengthen the RC. The fix is 24.9 mm instead of
  29.4 mm, which gives 99 Hz at tt, 68 Hz at slow_cold and 162 Hz at fast_hot
  (benches/blocks/buffer_ac.sp, ideal VB).

## 3. Stack

- **Operating point did not converge with back-to-back gate pseudo-resistors.** The
  middle node between two off devices is held by nothing else, and gmin and source
  stepping both failed (benches/blocks/stack_op.sp, tt). The fix is one hv PMOS 1u/4u per
  gate, with gate and well at the level side (~1e13 ohm at 27 C and ~4e11 ohm at 70 C in
  pseudo_r_stack.sp).
- **CMFB loops with too little phase margin.** The plant (series gate to output common
  mode, 2 x 22 pF) is an integrator, so a plain OTA gave a second integrator. The fix is a
  lag-lead network at each CMFB output (R_z 500 kohm rhigh, C_z 20 pF), which puts the
  OTA's pole at a few Hz and the zero near 16 kHz, with each loop crossing near 100 kHz
  (stack_cmfb.sp). C_z first returned to the series device's source, whose motion then
  coupled back into the gate, and loop 2 lost its margin. The fix is C_z to VSS, which
  gives 63.5, 74.3 and 68.3 deg in the whole circuit (benches/loop_cmfb.sp at tt).
- **Pair 3's series device could not absorb a -150 mV input common mode** (second review
  of the plan, case 2). Series device 3 now sits on its own replica level of 0.30 V and is
  sized (3u/2u) to carry 18 uA from 0.21 to 0.43 V of drop (stack_cm.sp). S_P1 sits at
  VDD - 0.45 V instead of VDD - 0.30 V, so that the top follows +150 mV too. Rows
  gain_cm_minus and gain_cm_plus (benches/cmwin.sp) hold it.
- **Input divider of 0.84 with 100 pF coupling capacitors** (tt). Each gate carries
  ~19 pF, Miller on Cgd included. The fix is 135 pF, which gives 0.87 at tt and >= 0.85
  with the MIM 10 % low.

## 4. Gain stage

- **Operating point singular** with the cap_cmim top plates on the OTA inputs. The kit's
  model puts a 55 mohm series resistor at PLUS, which here sat on a node held only by
  femtoamperes. The fix is every MIM's top plate on the driven net and the bottom plate on
  XN or XP.
- **Feedback pseudo-resistor too low at ff, 70 C** with 10 um devices (1.8 Tohm,
  pseudo_r_gain.sp). The fix is l = 30 um, which gives >= 5.3 Tohm at 70 C at every corner.
- **The gain stage waited on its pseudo-resistors after power-up and after a range
  change** (second review of the plan, cases 1 and 3). FS did not reach it, and a
  low-to-high change multiplied GO's offset by 10. The fix is a reset that ties XP to VREF
  and XN to FB while FS, FS delayed by ~0.9 ms, or a ~1 ms pulse after each RANGE edge is
  high. Rows startup_gain, go_linear_to_low and go_linear_to_high hold it.
- **Transient stalls at the reset release** ("timestep too small", whole circuit,
  fast_cold) with sharp (0.5 um) reset drivers, with an rhigh as the Miller zero's
  resistor (the kit's r3_cmc vmax warnings, then NaN node voltages), and with the
  pseudo-resistors' middle nodes on junction capacitance alone. The fixes are l = 10 um
  drivers (~1 us edges), an NMOS in triode as Rz, and 5 fF of wire on each middle node.
- **Noise over its budget.** The OTA input pair and mirror give ~49 nV/rtHz at the gain
  stage's input against the plan's ~40 (gain_noise.sp, tt). Referred through the stack and
  the summer it is a small part of the total (7.6 nV/rtHz at tt in benches/noise.sp), so it
  was left.

## 5. Bias

- **The VBNC <-> VBP loop did not start from zero charge.** Every cell was off, and IBIAS
  lifted its own pin. The fix is a start-up NMOS from VBP to VBNC with its gate on IBIAS,
  which is off in operation (0.25 V below its source). An off PMOS clamps the pin to
  VDD + 0.6 V while the loop is dead early in the ramp.
- **Fast-settle drew 3.6-8.1 uA on average over the pulse** (bias_fs.sp), because the
  Schmitt trigger conducted through its whole slow input ramp. The fix is two unit NMOS
  cells that starve its pull-down side (<= 0.2 uA).
- **Whole-circuit transient stalled at the fast-settle release** with 0.5 um FS/FSB
  drivers (~40 ns edges) and with the trigger's inner nodes on device capacitance alone
  (benches/nodesets/powerup.sp, tt). The fix is l = 10 um drivers (0.6-1.5 us edges into
  5 pF) and 10-50 fF of wire on the trigger's nodes.
- **The same stall, at node ibias, after the VB ladder was split off** (powerup.sp at tt,
  15.8 ms, and settle.sp at tt and fast_cold at the gain stage's reset release). The cause
  was the IBIAS pin, held only by the diode's gate charge and ~100 fF of wire behind a
  0.2 kohm link. A 100 kohm link instead passed those runs but left the whole circuit's
  operating point unconverged at fast_hot (ac.sp, noise.sp). The fix is 2 pF (cap_cmim) on
  the pin with the 0.2 kohm link. The settle bench also holds its step near 2.5 us for its
  first 3 ms (timestep guides), without which it still stalled at tt and fast_hot.
- **A positive loop around the gain stage through the shared ladder.** With the gain loop
  broken, its return ratio turned +270 deg between 10 Hz and 1 kHz (loop_gain.sp at tt,
  printed phase margin 453 deg), and with an ideal capacitor on VREF the turn vanished.
  GO's signal current through the buffer's Chp and Rhp entered VB, and two ladder segments
  carried it to VREF, the far plate of 10 C0 on the OTA's + input. The fix is VB on a
  ladder of its own (+0.09 uA). It gives a phase margin of 92.7 deg (high) and 107.0 deg
  (low), with gain_high at 79.76 dB instead of 80.00 and fhi_high at 7.05 kHz instead of
  6.34 kHz (benches/loop_gain.sp and benches/ac.sp at tt), because the loop had peaked the
  band.

## 6. Whole circuit (benches)

- **DC operating point of the whole chain does not converge.** Gmin and source stepping
  fail, and ngspice then takes a transient operating point that restarts fast-settle. There
  are two causes: 20 nodes are held only by pseudo-resistors (1e11-1e16 ohm), and the bias
  and CMFB loops have more than one solution. The fix, in the benches only, is an aid across
  each pseudo-resistor (benches/include/dcaid.spice, a 1e15 H inductor for small-signal
  benches and a 1 ohm switch opened at 1 ns for transient ones), with start values from a
  40 ms power-up transient per supply, since replaced (section 7). .optran also failed,
  with and without a supply ramp. A first transient aid of 1 Gohm behind the switch again
  left the operating point unconverged (benches/tone.sp, tt), while the 1 ohm switch
  converges.
- **Transient stalls with the inductor aids** ("timestep too small at the initial
  timepoint" in tone, isupply, settle and cmwin at tt). A 1e15 H inductor's branch is stiff
  in a transient. The fix is the switched aid above.
- **loop_cmfb and loop_gain tied the gain stage's inputs to a floating node.** With GO as
  a port of the open-loop wrapper, the node took the bench's net name, and the aids' node
  xdut.go was a new one. The fix is benches/include/open.spice, which keeps GO internal and
  reaches the break through zero-volt sources.
- **The startup bench stalled at a release** with the default step control, and took
  ~15 min with a 10 us limit everywhere. The fix is timestep guides (bench pulse trains on
  a dummy node) near the supply ramp, the releases and the tone.
- **Operating point unconverged at fast_cold** (ac, tone, settle, cmwin) and in loop_gain
  at fast_hot, in the first whole `signoff run` of CI. The start values of each supply came
  from its hot corner. The fix at the time was start values from tt, slow_cold and
  fast_cold, since replaced by each run's own power-up (section 7).

## 7. Operating points of every run

(Section 15 gives the state that replaced parts of this one: the power-up now runs to
22 ms, past every release; every node of the IP has a start value but the range logic;
there are two start sets, all nodes and all but the bias block.)

Every whole-circuit bench but startup is a command (engafe/bench.py) that first powers its
own circuit up, at its own corner, supply, temperature and mismatch sample and on its own
netlist (the stack extracted), and takes block-level start values from the end of that
run. No start value names a node inside a device or inside a cell that extraction
flattens. The shared start values (three nominal power-ups, `make nodesets`) are gone. The
following failures were met on the way.

- **Unaided power-up values did not start the aided operating point** (loop_gain at
  fast_hot and loop_cmfb at fast_cold, where gmin, source stepping and the transient
  operating point failed). With the aids the gain stage is a unity follower at DC and
  every coupled gate sits exactly at its level. The real power-up does not match that
  state (inputs stored at the reset's release, then drifting, GO 20 mV off VREF), and
  Newton failed from the mixture. Dropping the gain stage's nodes converged there but was
  fragile, since a noiseless summing probe added to the noise deck broke it again at tt.
  The fix is a power-up with the aids closed throughout (benches/powerup.sp), so that its
  end state is the aided circuit's own. The op then converges without gmin stepping.
- **The power-up stalled at the fast-settle release** ("timestep too small", named node
  ibias or gp1a) in 6 to 10 of the 20 mismatch samples at tt, and at fast_cold. There were
  two causes, both numerical.
  (1) The Schmitt trigger's output Y carried ~0.1 pF held by nA. On a 1.25 us step through
  its regeneration Newton left for tens of volts, because PSP103 as compiled for ngspice
  has no voltage limiting and ngspice restarts OSDI devices from the last iterate. NaN then
  reached every node, and ibias is only the first node that ngspice checks. The fix is
  1 pF (cap_cmim) on Y in bias, which gives 12-15 us edges and a pulse of 15.2-15.6 ms in
  bias_fs.sp, with the startup figures unchanged at all five corners.
  (2) The input capacitors written as drawn (m = 100 of the 30 um unit) put the kit's
  55 mohm top-plate resistor, divided by 100 (1,818 S), on each gate, a node held only by
  pseudo-resistors. The matrix lost its conditioning, so that the stack's block decks
  stopped converging at 9 of 11 cases, and a mismatch sample's power-up failed where a
  300 um plate passed. The fix is the input MIMs' top plate on INP or INN and the bottom
  plate on the gate, as the gain stage already had it. The bottom plate's ~0.5-1 pF to
  substrate joins the ~154 pF gate node (under 1 % of the divider).
- **A power-up still collapsed now and then** (one mismatch sample of 20 at tt at the
  release, and stack_noise at fast_cold at 5 ms while pair 1's CMFB slews). After a
  "timestep too small", engafe.bench now runs the power-up once more with the step held to
  2 us (about three times the time points). Both cases recovered.
- **After an AC analysis the next operating point failed** (loop_gain at fast_cold, its
  second injection, also after a `reset`). Running `op` before the next `ac` converges, so
  every deck with more than one analysis runs `op` before each later one.
- **Low-range operating points failed from high-range start values** for the gain stage's
  range logic (RA, RB, RD, P, S and the switched capacitor's far plate G). Those nodes get
  no start value, as before.
- **Whether Newton converged from a full start set was luck at the fast-settle trigger.**
  Tone, settle and cmwin at slow_hot converged only without the trigger's inner nodes sa,
  sb and sc, ac and noise at fast_hot only with Y and Z, and one cmrr sample at slow_hot
  only with no bias node at all. These nodes are held by nA to pA near-off devices at DC.
  A run whose operating point falls back to a transient one is now repeated with the next
  of five start sets (all nodes, then without sa, sb and sc, without X too, without the
  trigger, and without bias), every other start value the same. Each run prints the set it
  needed (start_set). In the signoff run of 20:40 (137 runs with a power-up), 134 runs
  converged on the first set and one each on the second, third and fifth, and 6 power-ups
  needed the 2 us retry.
- **A power-up to a fixed time ended with fast-settle still on** in 29 of 100 mismatch
  runs (16.2 ms, because the timer moves with mismatch). A power-up to 20 ms crossed the
  gain stage's delayed release, where Newton diverged in two mismatch samples at fast_cold
  and fast_hot even with the 2 us retry. A 0.5 pF on the delay cell's inverter output moved
  the divergence to the next inverter, in the start-up bench at fast_cold, and was taken
  out again. The power-up now stops when FS is below 0.15 V and FSB above 2.7 V (ngspice
  `stop when`), before the delayed release.
- **The start-up bench stalled at the gain stage's delayed release at fast_cold** with
  that 0.5 pF in place. It is now a command too (engafe.bench startup, with no aid and no
  start value), which reruns a run that stops with "timestep too small" with its release
  guide at 2 us instead of 10 us.
- **wrdata printed several rows under one time stamp** where ngspice cut its step to
  attoseconds at an edge (startup at tt, 17.02 ms), and the measurements refused the
  record as not increasing. The post scripts now keep the last row of a repeated time
  stamp, and time that goes back still fails.
- **stack_noise gave no value at fast_cold and fast_hot in the first CI run.** The stack's
  own configuration had no [spice] options, so its power-up ran with ngspice's default
  trapezoidal method and reltol, which gave a stall at 0.4 ms and an operating point that
  fell back. signoff/stack.toml now takes the whole circuit's options (gear, reltol 1e-4,
  trtol 1), and all five corners then give values (6.57-7.98 nV/rtHz).
- **The IBIAS bench source** is now a current source with compliance to VDD, which falls
  to zero as the pin nears VDD, as a mirror's output must. An ideal source had lifted the
  pin onto the clamp junction at VDD + 0.6 V while the bias loop was still dead.

## 8. Drawn stack

The stack is drawn by layout/stack.tcl from the kit's generators. It measures
1763 x 1072 um (1.891 mm2) and holds 1,504 MIM units, of which 169 are dummies. The
following failures were met while drawing it.

- Generator calls change the edit cell and switch units, and the resistor generator
  leaves its box stack unbalanced. `load stack` and `units microns` follow each call, and
  resistors are placed by their lower-left corner.
- Port labels were dropped where the metal under them lay only in a subcell. A metal pad
  is placed under each label in the top cell.
- Resistors were not extracted as devices, because Magic leaves EXTBlock out (and nSD for
  rhigh). layout/resistor_layers.py adds them to the GDS.
- Snakes were extracted as shorted fragments, because the generator leaves a 0.13 um poly
  gap under the last contact. Painting resistor body there gave parent and child
  disagreement or Rppd.c, Rhi.d and Sal.e. Plain poly inside the generated cell passes,
  and the lengths extract within 0.03 % of the schematic.
- LVS refused the estimated wire loads (cparasitic), so they left the schematic, as
  planned for a drawn block.
- pSD.i/j was flagged around gates contacted on one end only. Gates are contacted at both
  ends.
- LU.a was flagged on 80 um PMOS fingers, the diffusion's middle being 40 um from a well
  tie. The fingers are 32 um, in two rows, written ng = 50 in the schematic (W and L
  unchanged).
- M2.d on the lower gate contacts' Via1 pads, M4.d on a lone Via4 pad and M3.d on an
  input bus that stopped short of the last column's via were cleared by patches, by
  removing the pad and by extending the bus.
- **Extracted as drawn, the whole circuit was too slow for CI.** 709 MOS fingers and
  1,504 MIM subcircuits made one cmrr run ~2.8 core-minutes (1.5 min power-up, 1.25 min
  deck), and 150 such runs would take ~3.5 h on two cores. The fix is the project's own
  extraction, given to signoff as `extracted`. layout/extract.tcl runs Magic for
  capacitance only, with parallel devices merged as netgen merges them, and layout/pex.py
  writes identical MIM units in parallel as m = N, in the schematic's port order. A cmrr
  run then takes ~35 s. A merged input device (m = 50) keeps the kit's Vt mismatch right,
  because its sigma scales with sqrt(m W L). The kit's MIM mismatch does not scale with m,
  so a merged 100-unit capacitor carries the mismatch of one unit, ten times too much,
  which is pessimistic for cmrr.
- **Floating poly pieces at the snake ends** (33 nets with capacitors only) made the
  extracted matrix singular. pex.py drops the capacitors on nets that no device or port
  touches (4.8 pF of 40.9 pF). signoff's own pex netlist of the same layout holds 1,505 of
  Magic's 1,604 capacitors and none of those nets.

## 9. Crossings

Each block's shortest design-aid deck was run once, outside CI, at the five corners and
at the six crossings of the following table, which are sections of
benches/blocks/corners.lib. Each run used one ngspice thread, on the circuit before the
input capacitors' plates were turned and the 1 pF was added on Y (neither is in these
decks' operating points).

| crossing | devices | resistors and capacitors | VDD | temperature |
|---|---|---|---|---|
| ss_cold_hv | ss | wcs | 3.6 V | 0 C |
| ff_hot_lv | ff | bcs | 3.0 V | 70 C |
| ss_bcs_cold | ss | bcs | 3.0 V | 0 C |
| ss_bcs_hot | ss | bcs | 3.0 V | 70 C |
| ff_wcs_cold | ff | wcs | 3.6 V | 0 C |
| ff_wcs_hot | ff | wcs | 3.6 V | 70 C |

The whole circuit's ac bench ran at crossings 1 and 2 through `signoff sim
signoff/eng_afe.toml ac --corner slow_cold --at vdd=3.6` and `--corner fast_hot --at
vdd=3.0` (schematic stack). Every block works at every case, and no row is missed. The
following table gives the range over the eleven cases and the crossings' extremes.

| block (deck) | planned | five corners and six crossings | extreme case |
|---|---|---|---|
| stack (stack_ac, stack_op) | ~20 per pair | 15.3-24.1 per pair; least saturation margin 0.154 V | lowest gain ss_bcs_hot (16.0 per pair), highest ff_wcs_cold (23.7) |
| summer (summer_ac) | 1.8 | 1.738-1.850 | ss_bcs_hot 1.739, ff_wcs_cold 1.850 |
| gain (gain_settle, gain_ac) | 290 / 29 | 282.3-284.8 / 28.96-28.97; fhi 5.4-8.6 kHz high | ff_wcs_hot 282.3, fhi 5.56 kHz |
| buffer (buffer_ac) | 0.95, ~100 Hz | 0.945-0.962, 68.1-161.7 Hz | wcs passives 68.1 Hz, bcs and hot 161.7 Hz |
| bias (bias_dc) | ITOP 18 uA, own <= 1.0 uA | ITOP 18.004-18.060 uA, own 0.825-0.995 uA | fast_hot 0.995 uA |
| whole circuit (ac), crossing 1 | 77-83 dB | gain_high 81.51, gain_low 61.68 dB, flo 58.3 / 60.0 Hz, fhi 7.0 / 42.1 kHz | met |
| whole circuit (ac), crossing 2 | 77-83 dB | gain_high 77.42, gain_low 57.63 dB, flo 134.5 / 140.5 Hz, fhi 6.8 / 44.1 kHz | met, 0.42 dB inside |

The gain extremes fall on the passive crossings, not on the device corners, because a
pair's gain is a fixed current times an rppd load. The block gains multiplied (within
0.06 dB of the whole circuit at crossings 1 and 2) put the whole chain at ~77.3 dB in high
range at ss_bcs_hot and ~81.6 dB at ff_wcs_cold, which is met with 0.3 dB of margin at the
low end. Crossings 3 and 4 cannot be run on the whole circuit through signoff, whose
corners tie the resistor and capacitor corners to the devices' ones, so they stand as
this estimate. The crossings of the gain stage's reset-mode deck (gain_settle) fall back to
a transient operating point at every ss case, as its comment expects at slow_cold and
slow_hot. Its end state only starts gain_ac, which converged directly at all eleven cases.

## 10. Gain centring

- **gain_high 0.06 dB inside its limit at fast_hot** (77.06 dB, and gain_cm_minus
  77.02 dB) in the first whole run on the extracted stack, where the schematic stack had
  given 77.45 dB. The chain sat at 79.35 dB at tt against the plan's 80.2 dB, and the drawn
  stack's gate wiring (1.8-2.0 pF per gate against the 0.2 pF estimate) lowers the input
  divider. The fix is the summer's bleed at 10.4u/30u instead of 9u/30u, for an own gain
  of 1.98 instead of 1.80 (benches/blocks/summer_ac.sp). It gives 80.22 dB at tt and 77.92
  (fast_hot) to 81.91 dB (slow_cold) in `signoff sim signoff/eng_afe.toml ac tone cmwin
  noise` at the five corners, with gain_low at 58.1-62.1 dB and noise_1k at
  7.13-8.98 nV/rtHz.

## 11. The aided operating point against the start-up

The benches' aids hold every pseudo-resistor node at its level at DC, while the start-up
bench has no aid. The following table compares the ac bench's aided operating point
(op_*) with the start-up bench's state averaged over 1.005-1.015 s, both from the signoff
run of 20:40 (before the summer's re-centring, which moves no stack level).

| node | tt aided | tt start-up | slow_cold aided | slow_cold start-up |
|---|---|---|---|---|
| S_P1 (ITOP) | 2.8550 V | 2.8551 V | 2.5127 V | 2.5124 V |
| S_N1 | 2.1399 V | 2.1402 V | 1.8085 V | 1.8087 V |
| S_P2 | 2.0429 V | 2.0429 V | 1.7021 V | 1.7021 V |
| S_N2 | 1.0608 V | 1.0566 V | 1.1901 V | 1.1763 V |
| S_P3 | 0.9627 V | 0.9590 V | 1.0831 V | 1.0721 V |
| S_N3 | 0.2964 V | 0.2960 V | 0.3245 V | 0.3241 V |
| series drops 1 / 2 / 3 | 97.0 / 98.2 / 296.4 mV | 97.3 / 97.7 / 296.0 mV | 106.4 / 107.0 / 324.5 mV | 106.6 / 104.2 / 324.1 mV |
| GO | 1.6498 V | 1.5087 V | 1.4998 V | 1.4895 V |

The tolerance held is 15 mV on every stack source node, 3 mV on each series drop and
0.2 V on GO, with the 1 kHz gain within 0.1 dB (startup_gain 79.30 against gain_high
79.35 dB at tt). The stack's nodes agree within 0.5 mV but for pair 3's sources (4 mV at
tt, 14 mV at slow_cold), whose gates carry the largest leakage offset of the off
fast-settle switches (1 to 21 mV, worst at 0 C). GO is 141 mV below VREF at tt after 1 s,
because the gain stage's inputs drift on their pseudo-resistors after the reset's
release, a state that the aid (XN tied to GO) removes. It stays well inside GO's +-0.8 V
linear swing, and the gain does not depend on it.

## 12. Behavioural model

The model bench (model/bench.py) takes each block's response between its own ports and
each block's own devices' noise from one deck of the whole circuit at the run's corner
(benches/model_blocks.sp), fits the Verilog-A model's card and compares the model's
.noise with the transistors'. These failures were met while it was built, each in
`signoff sim signoff/eng_afe.toml model` at the corner named.

- The peak of each block's response was first taken as its midband gain. The gain stage
  peaks far below its band, where its feedback pseudo-resistor takes over (384 at 0.03 Hz
  against 287 in band), and in the low range the peak at 0.01 Hz was read as the upper
  band edge, so the model gave -30 dB in the low range (tt). Each block's gain is now read
  inside its own flat band (1 kHz for the stack and summer, 10 Hz for the gain stage,
  10 kHz for the buffer), and its edges are the -3 dB crossings nearest that point.
- The upper edge of each range was first the gain stage's own, and the model's low range
  reached 77.7 kHz against the transistors' 42.1 kHz (tt). The summer's output pole,
  which the low range's tenfold input capacitor loads, was missing. The edge is now taken
  from the summer's input to GO, and the model gives 40.6 kHz.
- The block deck's `setplot noise1` found no such plot, because ngspice numbers its noise
  plots after the analyses that ran before. `setplot previous` after each noise analysis
  selects the spectrum whatever its number.
- At slow_cold the input coupling's corner lay below the first sweep's 1 mHz (it is
  0.58 mHz at 0 C) and the fit stopped. The block sweep now starts at 1 uHz.
- Long records with a first card of the model's defaults (engafe/records.py and a
  transistor run of the same artefact, engafe/artefact.py) showed four gaps. GO clipped at
  its linear swing of 0.8 V, where the transistors take it to VSS (1.82 V from VREF).
  OUT's floor sat at 0.6 V, where the transistors reach 0.095 V. The model had no path
  from the input common mode to OUT, so a 150 mV common-mode pulse moved OUT by about 1 mV
  against the transistors' 291 mV (high range). Its common-mode window cost 0.83 dB at
  150 mV where the rows gain_cm_minus and gain_cm_plus show under 0.05 dB. The model now
  clips GO 50 mV inside the rails and OUT 0.1 V above VSS, carries k_cm (the common mode
  as an equivalent differential input, measured by the block deck at 1 kHz in the low
  range, 1/CMRR with its sign) and a window of 0.3 V, and its input coupling follows a
  sinh law so that a large excursion drains faster than its small-signal corner says.
- The common-mode artefact on transistors against the model (`make artefact`, tt,
  150 mV for 200 us) is still out of the comparison's tolerance after two attempts. With
  no common-mode path the model moved OUT by about 1 mV against 291.5 mV. With k_cm at the
  input the peaks agree (304.6 against 291.5 mV in the high range, 32.1 against 36.3 mV
  in the low range), but the model recovers in 3.43 ms against 0.08 ms. The pulse charges
  the output high-pass in both. The transistors then keep GO 27.4 mV (high range) and
  2.8 mV (low range) off its rest, the same 2.5 uV at the input in both ranges, and this
  residue cancels most of the high-pass's charge. The model has no such residue and shows
  the high-pass's tail. A residue law fitted to this one run would only repeat it, so the
  case is listed in signoff/pending as unmet.
- Records, their artefact-free reference and their noise-only run were first separate
  transients. ngspice then stepped at different times against the input samples in each
  run, and the traces differed by up to the output noise long after an artefact, which
  gave false low-range recoveries of 54 to 142 ms. The three now run side by side in one
  transient.

## 13. The IP in a user's own testbench

Design review R13 found that a plain testbench finds no operating point. The example
(benches/example_user.sp, `make example`) met these failures at tt, the IP instantiated
as Xafe1 with the kit's models included directly.

- The aids alone (dcaid.spice retargeted to xafe1) gave no operating point with an ideal
  1 uA source on IBIAS. With a source that has compliance to VDD, as the benches' drive
  has, they converged at tt and at the fast corners and fell back to a transient
  operating point at the slow corners. The example therefore takes start values from an
  aided power-up (benches/example_powerup.sp).
- Start values taken at the end of fast-settle (16.1 ms) gave no operating point, because
  the gain stage's delay cells were still moving. The power-up now runs to 20 ms.
- The power-up stalled near 0.4 ms with ngspice's default trapezoidal integration
  ("timestep too small"). It runs with `method=gear reltol=1e-4 trtol=1`, as the benches
  do.

## 14. Scripts around the model and the layout

- A CI run left `stack_flat.ext`, Magic's extraction file, untracked in the project's root,
  where it could be committed by mistake. Magic writes the .ext file into the folder it
  runs in. layout/extract.tcl now moves it into build/layout/ after ext2spice.
- The first artefact comparison with common-mode cases stopped at the transistors'
  power-up, because engafe/artefact.py wrote the .spiceinit (the kit's OSDI models) only
  into each case's folder and not into the folder of the power-up. It is now written
  there first, and tests/test_artefact.py checks it.
- `make records` and `make artefact` each ran the model bench at tt again, and `make
  artefact` ran a tone bench only to get a header and a netlist. Both now take the card,
  header and netlist of one model run (build/signoff/eng_afe.sim.model/spec/model/tt),
  which make rebuilds only when its sources change.

## 15. Held nodes, supply detector, supply rejection and a repeatable sign-off

Design review R14-R18 (third round). Figures name their run; "CI run of X" is `.ci/run`
in a fresh clone of commit X with an empty HOME.

### Repeatable extraction and release (R17)

- **Every run at fast_cold stopped at the fast-settle release** in a clean-clone CI run
  of 63e32dc ("timestep too small" at gp1a, ~16.08 ms), while another extraction of the
  same layout passed. Magic names and orders the parasitic capacitors differently on
  every extraction. layout/pex.py now writes one canonical netlist: MIM groups and
  devices sorted and renamed (XD0 ...), wiring capacitors with their two nets in a fixed
  order, sorted and renamed (C0 ...); an unknown element or a capacitance it cannot read
  stops it (tests/test_pex.py). Two extractions of one layout gave byte-identical files.
- **The release converged or not with the element order.** Before any circuit change,
  `make shuffle`-style runs (the stack's elements shuffled and renamed per seed, a
  power-up and the isupply deck on start set 1) gave at fast_cold, seeds 1-26: one
  power-up that needed the 2 us retry (seed 23, 16.075 ms, gp1a, the CI failure's
  signature) and four operating points that needed start set 2 (seeds 2, 9, 16, 17); at
  slow_cold, seeds 7-26, one retry (seed 21, 16.142 ms). The old FS fell in ~0.2 us and
  FSB rose in ~0.7 us. The bias block now drives each line through 3 Mohm of rhigh into
  2.26 pF (13-30 us edges), which also lowers the switches' charge injection.
- **Start values lacked nodes that Newton then started at 0 V.** With the new bias block,
  every whole-circuit bench at fast_hot (ac, noise, settle, tone) found no operating point
  from its power-up ("singular matrix" at the stack's CMFB nodes z1, z2 and then NaN) and
  no fallback set helped; the failed CI run of 14b3f77 spent ~19 minutes there. Three
  gaps were found, one at a time, on the fast_hot ac deck's first `op` (an `op` alone,
  ~1.7 minutes per failure): device-internal nodes (a MIM's node behind its series
  resistor, a resistor's thermal node) were dropped, the extraction's unnamed nets
  (a_X_Y#, the midpoint of a resistor drawn in two strips) were dropped, and so were all
  of the gain stage's logic nodes. A temperature sweep from 27 C reached the fast_hot
  solution within 0.13 mV of the power-up's end values, so the start values were right
  and the gaps were the fault. The reset logic (S, SB, P, the NOR and the fast-settle
  delay) sits at one level in both ranges once fast-settle has ended; without start
  values S and SB both began at 0 V, both reset switches half on. engafe/bench.py now
  keeps every node of the IP in the run's own netlist except the range logic and its
  delay capacitor (RA, RB, RD, RDN, RDB, DRS, DRA, DRB), and the power-up runs to 22 ms,
  past every release. ac, noise, settle and tone at fast_hot then converged on set 1, and
  cmrr at slow_cold (20 samples, sample 16 among them, which had failed in that CI run)
  on set 1.
- **The gain stage's reset release stalled on shuffled orders.** With the power-up now
  running past it, `make shuffle` on the merged circuit (commit c154c1f) stopped seeds 1
  and 2 at fast_cold, first run and 2 us retry alike, at 17.13-17.14 ms ("timestep too
  small", at node SB or at a summer well's diode), while the canonical order passed. FS
  had fallen at 16.33 ms; the stall came as the delayed FS (FSD) released the NOR, whose
  0.5 um devices drove SB, the reset switches' gate, in nanoseconds, and S followed
  through its inverter. SB and S now reach the switches through 3 Mohm of rhigh into
  2.25 pF, as FS and FSB do in bias. Both seeds' power-ups then finished on their first
  run (the same shuffled netlists, patched by hand). A full `make shuffle` on that circuit
  (commit f66f35e) then passed at fast_cold (seeds 1-3) and at slow_cold seeds 1 and 2,
  all on start set 1, but slow_cold seed 3 needed the 2 us retry (17.52 ms, the same
  release). The delayed FS's two restoring inverters and the NOR now have 10 um
  channels, so that their edges take microseconds; seed 3's power-up then finished on its
  first run (patched by hand as above).
- **`make shuffle` on commit 154ac4f**, with the summer's held-node fix that was later
  taken back (below): every power-up finished on its first run and every isupply deck
  converged on start set 1, at fast_cold and slow_cold, seeds 1-3 (26.49 and 26.39 uA;
  SHUFFLE PASS). The canonical order passed at both corners too. Six seeded orders are a
  sample, not a proof that no order fails.

### Supply detector (R15) and supply rejection (R16)

- **After a 100 ms supply ramp the gain was ~23 dB low** (benches/ramp.sp on the old bias
  block: ramp_gain ~56.8 dB, pair common-mode errors 1126-1305 mV at tt), and that run
  took 47 minutes, oscillating while VDD passed 1.2-1.4 V under the old timer. The timer
  ran from power-on and a dip never re-armed it. The new bias block starts its timer
  when a VSS-referred detector sees VDD above 2.32-2.86 V, and resets it when VDD falls
  below 2.18-2.68 V (the detector's hysteresis). On the new bias block with the other
  blocks unchanged, ramp at tt gave 80.16 dB after the ramp and 80.17 dB after the dip,
  common-mode errors <= 1.02 mV, fast-settle re-armed by the dip, in 2.7 minutes.
- **The detector's upper threshold spans 2.32-2.86 V over the corners** (bias block
  decks), below the planned ~2.8 V at its low end. The lowest supply the specification
  allows (3.0 V) is above every upper threshold.
- **OUT followed VDD** (PSRR 76.6-79.7 dB in the high range and 61.4-66.6 dB in the low
  range, worst at 100 Hz, ac bench on the old bias block), because VREF and VB were taps
  of a VDD divider. Both are now referred to VSS (a unit current into rppd strings);
  with the new bias block alone, psrr_high was 82.54 dB and psrr_low 82.66 dB at tt.

### Held nodes (R14)

- **The gain stage's inputs carried n-wells.** XRN2 and XRP2 (pseudo-resistors) had
  their wells on XN and XP, and the switches that tie XN and XP in reset had bodies at
  VSS and VDD. Every well is now at VREF (XRN1's at FB, since FB swings around VREF and
  would forward-bias its diffusion into a VREF well), the reset switch on each input is a
  single PMOS with its well at VREF, and XN's reaches FB through a node T tied to VREF
  out of reset. Each well's junction to the substrate in the gain stage and the buffer is
  written into its block as the kit's isolbox with its p-well joined to its n-well,
  which leaves the n-well's junction (signoff's schematic reader refuses ddnwpsub
  itself, signoff/pending).
- **The summer's fix was taken back.** Its pseudo-resistor wells moved from the gates to
  VSB, every summer well's junction written in as isolbox, and Cc split into 30 um units
  with its bottom plate on the gate. In the CI runs of 154ac4f every row passed but the
  ramp bench's: its transient stopped where the supply returns after the dip (0.3515 s,
  "timestep too small" at the gate G1P) at fast_cold and fast_hot, first guide and
  second alike, and at tt it had not finished in 15 minutes. With the summer as before
  (and the other blocks as they are), ramp at fast_hot met 77.84 dB after the ramp and
  77.88 dB after the dip (signoff sim, 2.60 and 2.77 mV common-mode errors). Which of the
  three parts stops the return was not isolated. The summer stays as before, its R14
  and R18 fixes listed in signoff/pending.
- **The held-node benches needed four tries to give a DC level.** (1) An operating point
  with the nodes free (gmin 1e-19) failed in the gain stage from every start tried, with
  gmin and source stepping, and with the loop broken at FB too. (2) A continuation that
  weakened an aid from 1e-6 to 1e-20 S stopped near 3e-14 S at tt; with ngspice's pivot
  tolerance lowered it went on with gmin stepping at every step, and was stopped there. (3) A DC sweep of a source on each held node, the level where its current
  crosses zero, converged at tt but failed after its first point at some corners. (4)
  ngspice's transient operating point gave a live bias block, but its end state is not a
  DC one: at slow_cold the pseudo-resistors' midpoints RMN and RMP were still at 0.11 V,
  and the source on XN carried 1.5 pA. The benches now drive each
  held node at its level (dv = 0), take the source's current I0 from the operating point
  and the node's own conductance g from a 1 uHz AC step, and print |I0/g|.
- **The bias block has a DC equilibrium with no current** (VREF ~0 V, VBN ~1.45 V, VBNC
  ~0.55 V), which ngspice's operating point found from zero at slow_cold for the bias
  block alone, and in the held-node decks at tt and slow_cold. A transient from that
  state reaches the live one within 1 ms (bias block alone, slow_cold), so it is not a
  state the chip can keep. A start-up device ten times wider (XMSU 10u/1u) did not remove
  it from the DC solution. The held-node decks give Newton a first guess for every bias
  node and void the run if VREF is below 1 V.
- **The gain-stage deck failed at slow_cold in low range** until GO (open-loop there, on
  the OTA's offset) had a first guess at VSS.
- **The old well on XP is caught.** The planted fault tests/faults/gain_held_well.patch
  (XRP2's well on XP with its junction) gives held_gain 494-497 mV at tt and 10.3 V at
  slow_hot (linearised), against <= 6.4 mV without it (signoff sim, work tree of this
  change).
- **The gain stage's block decks lost their reset-mode operating point.** With the
  rebuilt reset switches, benches/blocks/gain_settle.sp stopped converging at tt (its
  transient stopped at 53 us), so gain_ac.sp and gain_loop.sp, which start from its
  values, did not run. With the reset lines' RC (R17 above) and the bias stand-in's VREF
  and VB at the bias block's VSS-referred levels (1.45 V and 0.95 V) every block deck
  runs at tt again (`make blocks`): the gain stage's own gains 284.1 and 28.97, its phase
  margins in operation 91.3 and 100.8 deg.

### MIM units (R18)

- The MIMs of the gain stage (Cc 2 x 23.75 um, the delay cells' 2 x 28.27 um) and the
  buffer (Chp 15 x 29.8 um) are written as the generator will draw them, each the area of
  the plate it replaces, as the bias block's are. The summer's (Cc 15 x 29.8 um, Cvsb
  2 x 28.27 um) went back with its held-node fix above and are listed in signoff/pending.
