# Design notes: failures met, their causes and fixes

Each entry: what failed, why, and what changed. Figures name the deck and corner that
made them. The first cut's blocks were designed one at a time against doc/blocks.md
with an ideal stand-in for the bias block (benches/blocks/biasstub.spice), then wired.

## summer

- **Operating point did not converge (all corners).** The first gate pseudo-resistors were
  two 1u/10u PMOS diodes back to back (~5e13 ohm at 27 C); ngspice's operating point failed
  (gmin and source stepping) and fell back to a transient operating point, which left the
  coupled gates wherever the ramp had pushed them through the 20 pF coupling capacitors
  (SUMP 0.18 V instead of 0.63 V, a gain of 77 instead of 1.8: benches/blocks/summer_ac.sp,
  tt). Cause: the floating middle node between the two devices; with one device and its
  well at VSB it still failed. Fix: one diode-connected PMOS per gate with gate, drain and
  well on the gate node.
- **The same at slow_cold only.** With 1u/10u devices (~2e14 ohm at 0 C) the operating
  point failed at 0 C. Bisection with linear resistors showed convergence up to ~1e12 ohm
  at 0 C and failure at 1e13. Fix: 10u/1u (3e12 ohm at 0 C, 1e10 at 70 C: a 0.7 Hz
  corner on 20 pF at 70 C, far below the 100 Hz band edge): converges at all five corners.
- **Noise 63 nV/rtHz at its input (tt) against ~35 planned.** Per-device contributions
  from .noise showed the bleed sinks (four 1u/10u NMOS unit devices, 40 um2) as the largest
  source, by flicker, then the 40u/4u loads. Fix: one 9u/30u bleed device on VBN (no
  cascode: the outputs sit ~0.6 V above VSS) and 200u/10u loads; 52 nV at tt, gain 1.80.
  The thermal floor (~48 nV) is now most of it.

## buffer

- **High-pass corner at 85 Hz instead of 100 (tt).** Rhp sized as 80 Mohm by its sheet
  resistance alone; the strip's ~2.8 pF of capacitance to the substrate and its narrower
  effective width (0.46 um) lengthen the RC. Fix: 24.9 mm instead of 29.4 mm: 99 Hz at
  tt, 68 Hz at slow_cold, 162 Hz at fast_hot (benches/blocks/buffer_ac.sp, ideal VB).

## stack

- **Operating point did not converge with back-to-back gate pseudo-resistors.** The
  middle node between two off devices is held by nothing else; gmin and source stepping
  both failed (benches/blocks/stack_op.sp, tt). Fix: one hv PMOS 1u/4u per gate, gate and
  well at the level side (~1e13 ohm at 27 C, ~4e11 ohm at 70 C: pseudo_r_stack.sp).
- **CMFB loops with too little phase margin.** The plant (series gate to output common
  mode, 2 x 22 pF) is an integrator, so a plain OTA gave a second integrator. Fix: a
  lag-lead at each CMFB output (R_z 500 kohm rhigh, C_z 20 pF): the OTA's pole at a few
  Hz, the zero near 16 kHz, each loop crossing near 100 kHz (stack_cmfb.sp). C_z first
  returned to the series device's source; that node's motion then coupled back into the
  gate and loop 2 lost its margin. Fix: C_z to VSS (whole circuit: benches/loop_cmfb.sp
  at tt, 63.5 / 74.3 / 68.3 deg).
- **Pair 3's series device could not absorb a -150 mV input common mode** (second review
  of the plan, case 2). Fix: series device 3 on its own replica level, 0.30 V, sized
  (3u/2u) to carry 18 uA from 0.21 to 0.43 V of drop (stack_cm.sp); S_P1 at VDD - 0.45 V
  instead of VDD - 0.30 V so that the top follows +150 mV too. Rows gain_cm_minus and
  gain_cm_plus (benches/cmwin.sp) hold it.
- **Input divider 0.84 with 100 pF coupling capacitors** (tt). Each gate carries ~19 pF
  (Miller on Cgd included). Fix: 135 pF: 0.87 at tt, >= 0.85 with the MIM 10 % low.

## gain

- **Operating point singular** with the cap_cmim top plates on the OTA inputs: the kit's
  model puts a 55 mohm series resistor at PLUS, on a node held only by femtoamperes. Fix:
  every MIM's top plate on the driven net, the bottom plate on XN/XP.
- **Feedback pseudo-resistor too low at ff, 70 C** with 10 um devices (1.8 Tohm,
  pseudo_r_gain.sp). Fix: l = 30 um, >= 5.3 Tohm at 70 C at every corner.
- **The gain stage waited on its pseudo-resistors after power-up and after a range
  change** (second review of the plan, cases 1 and 3): FS did not reach it, and a
  low-to-high change multiplied GO's offset by 10. Fix: a reset that ties XP to VREF
  and XN to FB while FS, FS delayed by ~0.9 ms, or a ~1 ms pulse after each RANGE edge
  is high; rows startup_gain, go_linear_to_low and go_linear_to_high hold it.
- **Transient stalls at the reset release** ("timestep too small", whole circuit,
  fast_cold) with sharp (0.5 um) reset drivers, with an rhigh as the Miller zero's
  resistor (the kit's r3_cmc vmax warnings, then NaN node voltages), and with the
  pseudo-resistors' middle nodes on junction capacitance alone. Fixes: l = 10 um drivers
  (~1 us edges), an NMOS in triode as Rz, 5 fF of wire on each middle node.
- **Noise over its budget**: the OTA input pair and mirror give ~49 nV/rtHz at the gain
  stage's input against the plan's ~40 (gain_noise.sp, tt); referred through the stack
  and summer it is a small part of the total (benches/noise.sp: 7.6 nV/rtHz at tt), so
  it was left.

## bias

- **The VBNC <-> VBP loop did not start from zero charge**: every cell off, IBIAS lifted
  its own pin. Fix: a start-up NMOS from VBP to VBNC with its gate on IBIAS, off in
  operation (0.25 V below its source); an off PMOS clamps the pin to VDD + 0.6 V while the
  loop is dead early in the ramp.
- **Fast-settle drew 3.6-8.1 uA on average over the pulse** (bias_fs.sp): the Schmitt
  trigger conducted through its whole slow input ramp. Fix: two unit NMOS cells starve
  its pull-down side (<= 0.2 uA).
- **Whole-circuit transient stalled at the fast-settle release** with 0.5 um FS/FSB
  drivers (~40 ns edges) and with the trigger's inner nodes on device capacitance alone
  (benches/nodesets/powerup.sp, tt). Fix: l = 10 um drivers (0.6-1.5 us edges into 5 pF)
  and 10-50 fF of wire on the trigger's nodes.
- **The same stall, at node ibias, after the VB ladder was split off** (powerup.sp, tt,
  15.8 ms; and settle.sp at tt and fast_cold, at the gain stage's reset release). Cause:
  the IBIAS pin held only by the diode's gate charge and ~100 fF of wire behind a 0.2 kohm
  link. A 100 kohm link instead passed those runs but left the whole circuit's operating
  point unconverged at fast_hot (ac.sp, noise.sp). Fix: 2 pF (cap_cmim) on the pin with
  the 0.2 kohm link; the settle bench also holds its step near 2.5 us for its first 3 ms
  (timestep guides), without which it still stalled at tt and fast_hot.
- **A positive loop around the gain stage through the shared ladder**: with the gain
  loop broken, its return ratio turned +270 deg between 10 Hz and 1 kHz (loop_gain.sp,
  tt, printed phase margin 453 deg); with an ideal capacitor on VREF the turn vanished.
  Cause: GO's signal current through the buffer's Chp and Rhp entered VB, and two ladder
  segments carried it to VREF, the far plate of 10 C0 on the OTA's + input. Fix: VB on a
  ladder of its own (+0.09 uA): phase margin 92.7 deg (high) and 107.0 deg (low),
  gain_high 79.76 dB instead of 80.00 and fhi_high 7.05 kHz instead of 6.34 kHz
  (benches/loop_gain.sp and benches/ac.sp at tt): the loop had peaked the band.

## whole circuit (benches)

- **DC operating point of the whole chain does not converge** (gmin and source stepping
  fail; ngspice then takes a transient operating point that restarts fast-settle). Causes:
  20 nodes held only by pseudo-resistors (1e11-1e16 ohm), and the bias and CMFB loops
  have more than one solution. Fix, in the benches only: aids across each
  pseudo-resistor (benches/include/dcaid.spice: a 1e15 H inductor for small-signal
  benches, a 1 ohm switch opened at 1 ns for transient ones) and start values from a
  40 ms power-up transient per supply (since replaced, see "operating points" below).
  .optran also failed, with and
  without a supply ramp. A first transient aid of 1 Gohm behind the switch again left
  the operating point unconverged (benches/tone.sp, tt); the 1 ohm switch converges.
- **Transient stalls with the inductor aids** ("timestep too small at the initial
  timepoint", tone, isupply, settle, cmwin at tt): a 1e15 H inductor's branch is stiff
  in a transient. Fix: the switched aid above.
- **loop_cmfb and loop_gain tied the gain stage's inputs to a floating node**: with GO as
  a port of the open-loop wrapper, the node took the bench's net name, and the aids'
  node xdut.go was a new one. Fix: benches/include/open.spice keeps GO internal and
  reaches the break through zero-volt sources.
- **The startup bench stalled at a release** with the default step control and took
  ~15 min with a 10 us limit everywhere. Fix: timestep guides (bench pulse trains on a
  dummy node) near the supply ramp, the releases and the tone.
- **Operating point unconverged at fast_cold** (ac, tone, settle, cmwin) and in loop_gain
  at fast_hot, in the first whole `signoff run` of CI. Cause: the start values of each
  supply came from its hot corner. Fix at the time: start values from tt, slow_cold and
  fast_cold. Since replaced by each run's own power-up (next section).

## operating points of every run

The shared start values (three nominal power-ups, `make nodesets`) are gone. Every
whole-circuit bench but startup is a command (engafe/bench.py) that powers its own
circuit up first, at its own corner, supply, temperature and mismatch sample and on its
own netlist (the stack extracted), and takes block-level start values from the end of
that run. No start value names a node inside a device or inside a cell that extraction
flattens. What it took:

- **Unaided power-up values did not start the aided operating point** (loop_gain at
  fast_hot, loop_cmfb at fast_cold: gmin, source stepping and the transient operating
  point failed). Cause: with the aids the gain stage is a unity follower at DC and every
  coupled gate sits exactly at its level, a state that the real power-up (inputs stored at
  the reset's release, then drifting, GO 20 mV off VREF) does not match, and Newton
  failed from the mixture. Dropping the gain stage's nodes converged there but was
  fragile (a noiseless summing probe added to the noise deck broke it again at tt). Fix:
  the power-up runs with the aids closed throughout (benches/powerup.sp), so its end
  state is the aided circuit's own; the op then converges without gmin stepping.
- **The power-up stalled at the fast-settle release** ("timestep too small", named node
  ibias or gp1a) in 6 to 10 of the 20 mismatch samples at tt, and at fast_cold. Two
  causes, both numerical. (1) The Schmitt trigger's output Y carried ~0.1 pF held by nA;
  on a 1.25 us step through its regeneration Newton left for tens of volts (PSP103 as
  compiled for ngspice has no voltage limiting, and ngspice restarts OSDI devices from the
  last iterate), and NaN reached every node; ibias is only the first node that ngspice
  checks. Fix: 1 pF (cap_cmim) on Y in bias (12-15 us edges, pulse 15.2-15.6 ms in
  bias_fs.sp, startup figures unchanged at all five corners). (2) The input capacitors
  written as drawn (m = 100 of the 30 um unit) put the kit's 55 mohm top-plate resistor,
  divided by 100 (1,818 S), on each gate, a node held only by pseudo-resistors: the
  matrix lost its conditioning (the stack's block decks stopped converging at 9 of 11
  cases, and a mismatch sample's power-up failed where a 300 um plate passed). Fix: the
  input MIMs' top plate on INP or INN and the bottom plate on the gate, as the gain stage
  already has it; the bottom plate's ~0.5-1 pF to substrate joins the ~154 pF gate node
  (under 1 % of the divider).
- **A power-up still collapsed now and then** (one mismatch sample of 20 at tt at the
  release; stack_noise at fast_cold at 5 ms, while pair 1's CMFB slews). Fix: on a
  "timestep too small", engafe.bench runs the power-up once more with the step held to
  2 us (about three times the time points); both recovered.
- **After an AC analysis the next operating point failed** (loop_gain at fast_cold, its
  second injection, also after a `reset`). Running `op` before the next `ac` converges.
  Fix: every deck with more than one analysis runs `op` before each later one.
- **Low-range operating points failed from high-range start values** for the gain stage's
  range logic (RA, RB, RD, P, S and the switched capacitor's far plate G). Fix: those
  nodes get no start value, as before.
- **Whether Newton converged from a full start set was luck at the fast-settle trigger**
  (tone, settle and cmwin at slow_hot converged only without the trigger's inner nodes
  sa, sb, sc; ac and noise at fast_hot only with Y and Z; one cmrr sample at slow_hot only
  with no bias node at all). These nodes are held by nA to pA near-off devices at DC.
  Fix: a run whose operating point falls back to a transient one is repeated with the
  next of five start sets (all nodes; without sa, sb, sc; without X too; without the
  trigger; without bias), every other start value the same; each run prints the set it
  needed (start_set). In the signoff run of 20:40 (137 runs with a power-up), 134 runs
  converged on the first set and one each on the second, third and fifth; 6 power-ups
  needed the 2 us retry.
- **A power-up to a fixed time ended with fast-settle still on** in 29 of 100 mismatch
  runs (16.2 ms; the timer moves with mismatch), and a power-up to 20 ms crossed the gain
  stage's delayed release, where Newton diverged in two mismatch samples at fast_cold and
  fast_hot even with the 2 us retry (a 0.5 pF on the delay cell's inverter output moved
  the divergence to the next inverter, in the start-up bench at fast_cold, and was taken
  out again). Fix: the power-up stops when FS is below 0.15 V and FSB above 2.7 V
  (ngspice `stop when`), before the delayed release.
- **The start-up bench stalled at the gain stage's delayed release at fast_cold** with
  that 0.5 pF in place; it is now a command too (engafe.bench startup: no aid, no start
  value), which reruns a run that stops with "timestep too small" with its release guide
  at 2 us instead of 10 us.
- **wrdata printed several rows under one time stamp** where ngspice cut its step to
  attoseconds at an edge (startup at tt, 17.02 ms), and the measurements refused the
  record as not increasing. Fix: the post scripts keep the last row of a repeated time
  stamp; time that goes back still fails.
- **stack_noise gave no value at fast_cold and fast_hot in the first CI run**: the stack's
  own configuration had no [spice] options, so its power-up ran with ngspice's default
  trapezoidal method and reltol (a stall at 0.4 ms, and an operating point that fell
  back). Fix: signoff/stack.toml takes the whole circuit's options (gear, reltol 1e-4,
  trtol 1); all five corners then give values (6.57-7.98 nV/rtHz).
- **The IBIAS bench source** is now a current source with compliance to VDD (it falls to
  zero as the pin nears VDD, as a mirror's output must); an ideal source had lifted the
  pin onto the clamp junction at VDD + 0.6 V while the bias loop was still dead.

## drawn stack

The stack is drawn by layout/stack.tcl from the kit's generators (1763 x 1072 um,
1.891 mm2; 1,504 MIM units of which 169 are dummies). Failures met while drawing it:

- Generator calls change the edit cell and switch units, and the resistor generator
  leaves its box stack unbalanced: `load stack` and `units microns` after each call,
  resistors placed by their lower-left corner.
- Port labels dropped where the metal under them lay only in a subcell: a metal pad
  under each label in the top cell.
- Resistors not extracted as devices: Magic leaves EXTBlock out (and nSD for rhigh);
  layout/resistor_layers.py adds them to the GDS.
- Snakes extracted as shorted fragments: the generator leaves a 0.13 um poly gap under
  the last contact. Painting resistor body there gave parent and child disagreement or
  Rppd.c, Rhi.d and Sal.e; plain poly inside the generated cell passes, and the lengths
  extract within 0.03 % of the schematic.
- LVS refused the estimated wire loads (cparasitic): they left the schematic, as planned
  for a drawn block.
- pSD.i/j around gates contacted on one end only: gate contacts at both ends.
- LU.a on 80 um PMOS fingers (the diffusion's middle 40 um from a well tie): 32 um
  fingers in two rows, written ng = 50 in the schematic (W and L unchanged).
- M2.d on the lower gate contacts' Via1 pads, M4.d on a lone Via4 pad, M3.d on an input
  bus that stopped short of the last column's via: patches, the pad removed, the bus
  extended.
- **Extracted as drawn, the whole circuit was too slow for CI**: 709 MOS fingers and
  1,504 MIM subcircuits made one cmrr run ~2.8 core-minutes (1.5 min power-up, 1.25 min
  deck; 150 such runs would take ~3.5 h on two cores). Fix: the project's own extraction
  (layout/extract.tcl: Magic, capacitance only, parallel devices merged as netgen merges
  them; layout/pex.py: identical MIM units in parallel as m = N, the schematic's port
  order), given to signoff as `extracted`: ~35 s per cmrr run. A merged input device
  (m = 50) keeps the kit's Vt mismatch right (its sigma scales with sqrt(m W L)); the
  kit's MIM mismatch does not scale with m, so a merged 100-unit capacitor carries the
  mismatch of one unit, ten times too much: pessimistic for cmrr.
- **Floating poly pieces at the snake ends** (33 nets with capacitors only) made the
  extracted matrix singular. pex.py drops the capacitors on nets that no device or port
  touches (4.8 pF of 40.9 pF); signoff's own pex netlist of the same layout holds 1,505
  of Magic's 1,604 capacitors and none of those nets.

## crossings

Each block's shortest design-aid deck was run once, outside CI, at the five corners and
at six crossings (sections of benches/blocks/corners.lib: ss_cold_hv is ss, wcs, 3.6 V,
0 C; ff_hot_lv ff, bcs, 3.0 V, 70 C; ss_bcs_cold and ss_bcs_hot ss devices with bcs
resistors and capacitors at 3.0 V, 0 and 70 C; ff_wcs_cold and ff_wcs_hot ff devices with
wcs passives at 3.6 V, 0 and 70 C), one ngspice thread each, on the circuit before the
input capacitors' plates were turned and the 1 pF was added on Y (neither is in these
decks' operating points). The whole circuit's ac bench ran at crossings 1 and 2 through
`signoff sim signoff/eng_afe.toml ac --corner slow_cold --at vdd=3.6` and `--corner
fast_hot --at vdd=3.0` (schematic stack). Every block works at every case, and no row is
missed; the table gives the range over the eleven cases and the crossings' extremes.

| block (deck) | planned | five corners and six crossings | extreme case |
|---|---|---|---|
| stack (stack_ac, stack_op) | ~20 per pair | 15.3-24.1 per pair; least saturation margin 0.154 V | lowest gain ss_bcs_hot (16.0 per pair), highest ff_wcs_cold (23.7) |
| summer (summer_ac) | 1.8 | 1.738-1.850 | ss_bcs_hot 1.739, ff_wcs_cold 1.850 |
| gain (gain_settle, gain_ac) | 290 / 29 | 282.3-284.8 / 28.96-28.97; fhi 5.4-8.6 kHz high | ff_wcs_hot 282.3, fhi 5.56 kHz |
| buffer (buffer_ac) | 0.95, ~100 Hz | 0.945-0.962, 68.1-161.7 Hz | wcs passives 68.1 Hz, bcs and hot 161.7 Hz |
| bias (bias_dc) | ITOP 18 uA, own <= 1.0 uA | ITOP 18.004-18.060 uA, own 0.825-0.995 uA | fast_hot 0.995 uA |
| whole circuit (ac), crossing 1 | 77-83 dB | gain_high 81.51, gain_low 61.68 dB, flo 58.3 / 60.0 Hz, fhi 7.0 / 42.1 kHz | met |
| whole circuit (ac), crossing 2 | 77-83 dB | gain_high 77.42, gain_low 57.63 dB, flo 134.5 / 140.5 Hz, fhi 6.8 / 44.1 kHz | met, 0.42 dB inside |

The gain extremes fall on the passive crossings, not the device corners: a pair's gain
is a fixed current times an rppd load. The block gains multiplied (within 0.06 dB of the
whole circuit at crossings 1 and 2) put the whole chain at ~77.3 dB high range at
ss_bcs_hot and ~81.6 dB at ff_wcs_cold: met, with 0.3 dB of margin at the low end.
Crossings 3 and 4 cannot be run on the whole circuit through signoff, whose corners tie
the resistor and capacitor corners to the devices' ones; they stand as this estimate.
The crossings of the gain stage's reset-mode deck (gain_settle) fall back to a transient
operating point at every ss case, as its comment expects at slow_cold and slow_hot; its
end state only starts gain_ac, which converged directly at all eleven cases.

## gain centring

- **gain_high 0.06 dB inside its limit at fast_hot** (77.06 dB, and gain_cm_minus 77.02
  dB) in the first whole run on the extracted stack; the schematic stack had given
  77.45 dB. Cause: the chain sat at 79.35 dB at tt against the plan's 80.2 dB, and the
  drawn stack's gate wiring (1.8-2.0 pF per gate against the 0.2 pF estimate) lowers the
  input divider. Fix: the summer's bleed 10.4u/30u instead of 9u/30u, own gain 1.98
  instead of 1.80 (benches/blocks/summer_ac.sp): 80.22 dB at tt, 77.92 (fast_hot) to
  81.91 dB (slow_cold) in `signoff sim signoff/eng_afe.toml ac tone cmwin noise` at the
  five corners; gain_low 58.1-62.1 dB; noise_1k 7.13-8.98 nV/rtHz.

## the aided operating point against the start-up

The benches' aids hold every pseudo-resistor node at its level at DC; the start-up bench
has no aid. Their states were compared in the signoff run of 20:40 (before the summer's
re-centring, which moves no stack level): the ac bench's aided operating point (op_*)
against the start-up bench's state averaged over 1.005-1.015 s.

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
fast-settle switches (1 to 21 mV, worst at 0 C). GO is 141 mV below VREF at tt after 1 s:
the gain stage's inputs drift on their pseudo-resistors after the reset's release, a
state the aid (XN tied to GO) removes. It stays well inside GO's +-0.8 V linear swing,
and the gain does not depend on it.
