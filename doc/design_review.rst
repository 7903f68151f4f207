..
   ---------------------------------------------------------------------------------------
   design_review.rst  design review findings and their cover
   ---------------------------------------------------------------------------------------

====================================
eng_afe design review: findings
====================================

1. Reviews and terms
====================

The plan was reviewed in a first round (findings F1-F8) and a second round (R1-R4), the
landed circuit and the drawn input stage in a later review (R5-R13), the landed design, a
clean-clone CI run and cases run outside the project in a third round (R14-R20), and a
power-up case with a rising reference current in R21. Each finding is listed with the case
that fails, its severity, the fix or the reason for none, and the test or run that would
fail if it came back.

A "row" is a row of ``signoff run signoff/eng_afe.toml`` or ``signoff/stack.toml``. The
locked rows are the specification's, and the others are the project's own. A design-aid
deck is one in ``benches/blocks/``, and it gates nothing. A high severity means that a row
of the specification fails, a medium one that a row is unmeasured or a check cannot see
the fault, and a low one that only documentation is affected.

2. Findings
===========

The findings, their fixes and their cover are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 26 8

   * - finding
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - F1
     - The output high-pass was 1.6 us (99.5 kHz), which cost about 40 dB at 1 kHz and swapped the band edges.
     - high
     - RC = 1.6 ms (20 pF cap_cmim, ~74 Mohm rhigh).
     - Rows gain_high, gain_low, flo_high and flo_low at five corners (benches/ac.sp).
       benches/blocks/buffer_ac.sp prints the buffer's own corner.
     - closed
   * - F2
     - A CMFB trim current had about 2 mV of authority, and the series current was defined twice.
     - high
     - A triode series device below each pair, driven by its CMFB; ITOP alone sets the current.
     - Rows pm_cmfb1..3 at five corners (benches/loop_cmfb.sp) and cmrr over 20 seeds at
       five corners. benches/startup.sp prints each series device's drop, which is not
       bounded.
     - closed
   * - F3
     - Gates charging through pseudo-resistors were still 40-160 mV off after 1 s.
     - high
     - Power-on fast-settle in bias ties every coupled gate to its level for ~15 ms.
     - Rows startup and startup_gain at five corners (benches/startup.sp, unaided ramp).
     - closed
   * - F4
     - The noise budget was under-counted (about 10.5 nV/rtHz at 70 C).
     - high
     - Cin ~135 pF per gate, summer 2.5 uA, gain-stage tail 2 uA, recounted budget.
     - Rows noise_1k and noise_int at five corners (benches/noise.sp), stack_noise_1k
       (signoff/stack.toml), and benches/blocks/pseudo_r_*.sp at 0, 27 and 70 C.
     - closed
   * - F5
     - Pseudo-resistor conduction rises 20-50 times from 27 to 70 C.
     - high
     - Corner budgeted at 70 C; each pseudo-resistor measured at 0, 27 and 70 C.
     - Rows noise_1k and noise_int at slow_hot and fast_hot, and
       benches/blocks/pseudo_r_stack.sp, pseudo_r_gain.sp and pseudo_r_summer.sp.
     - closed
   * - F6
     - The gain stage's feedback pseudo-resistor on 50 fF put a 200 Hz corner in at 70 C.
     - high
     - At least 5.3 Tohm at 70 C (two off 0.3u/30u PMOS).
     - Rows flo_high and flo_low at slow_hot and fast_hot, and benches/blocks/pseudo_r_gain.sp.
     - closed
   * - F7
     - Per-block and cumulative gains were mixed in the plan's table.
     - medium
     - One column of own gains, one of running totals.
     - Rows gain_high and gain_low. Each block deck prints its own gain (stack_ac.sp ~20,
       summer_ac.sp 1.98, gain_ac.sp 290 and 29, buffer_ac.sp 0.95).
     - closed
   * - F8
     - A common-mode artefact could leave the window and recover on pseudo-resistor tails.
     - high
     - 0.3 V of spare in the voltage plan. The model (model/eng_afe.va) carries the window,
       a path from the common mode to OUT (k_cm) and a recovery law (clipping of GO and OUT,
       the output high-pass and a sinh-law input coupling).
     - Rows gain_cm_minus and gain_cm_plus at five corners (benches/cmwin.sp). `make
       artefact`: a differential and a common-mode artefact on transistors against the
       model over 50 ms, results in doc/artefact.csv. `make records`: seconds of records
       with both artefacts on the model, doc/records.csv.
     - partly open: the differential artefact agrees, the common-mode one does not (the
       model recovers 3.3 ms later), listed in signoff/pending
   * - R1
     - Fast-settle did not reach the gain stage, and no bench started from zero charge and
       checked the gain.
     - high
     - FS, FS delayed and a pulse after each RANGE edge reset the gain stage.
     - Row startup_gain at five corners.
     - closed
   * - R2
     - Pair 3's series device could not absorb a -150 mV input common mode.
     - high
     - Series device 3 at its own 0.30 V level, carrying 18 uA from 0.21 to 0.43 V of drop.
     - Rows gain_cm_minus, gain_cm_plus.
     - closed
   * - R3
     - A low-to-high range change multiplied GO's error by 10, and settle passed with GO
       clipped.
     - high
     - The range-edge reset restarts GO from VREF.
     - Rows go_linear_to_low and go_linear_to_high beside settle_to_low and settle_to_high.
     - closed
   * - R4
     - CMRR under mismatch was run at tt only.
     - medium
     - The locked cmrr row runs its 20 fixed seeds at each of the five corners (100 runs).
     - Row cmrr (benches/cmrr.sp through engafe/bench.py).
     - closed
   * - R5
     - Start values were made once from three nominal power-ups and shared by every run,
       and 49 of their stack names were device-internal. cmrr tt sample 4 and loop_gain at
       slow_cold and fast_hot found no operating point, and startup stalled at slow_cold.
     - medium
     - Every whole-circuit run but startup is a command (engafe/bench.py) that first powers
       its own circuit up (its corner, supply, temperature, sample and netlist) and takes
       block-level start values from it. No start value names a device-internal node.
     - Rows cmrr (100 runs), pm_gain_high and pm_gain_low at five corners and startup and
       startup_gain at slow_cold, all with a value. tests/test_bench.py, and the aided
       state against the start-up's in doc/design-notes.md.
     - closed
   * - R6
     - Under a layout fault only nets labelled in the top cell survive, and aids and probes
       named 18-48 stack nets, so runs would crash instead of failing a check.
     - medium
     - Every named net of the stack is labelled in the top cell (layout/stack.tcl).
     - The layout fault (tests/faults/stack_cin_unit.patch) is caught by LVS, not by a void run.
     - closed
   * - R7
     - Magic's cap_cmim generator clamps at 30 x 30 um, so every larger MIM would be drawn
       small and fail LVS.
     - high
     - Every MIM of the stack is units of 30 x 30 um, written as drawn (m = N), and
       loop_cmfb was rerun.
     - LVS match (signoff/stack.toml) and rows pm_cmfb1..3 at five corners.
     - closed
   * - R8
     - The kit's recommended total MIM area per chip (174,800 um2) is exceeded, because the
       stack draws 1,353,600 um2 of MIM (1,504 units, 169 of them dummies).
     - medium
     - None within this specification, because cap_cmim coupling and 10 nV/rtHz at 1 kHz
       need large input devices (flicker) and so a large Cin. The chopper named as later work is the way
       to small devices and small Cin.
     - The stack's DRC reports MIM.gR alone (signoff/stack.toml).
     - open (signoff/pending)
   * - R9
     - The CI budget assumed eight cores.
     - medium
     - The budget is in core-minutes. One extracted cmrr run (~35 s, of which the power-up
       takes ~19 s and the deck ~15 s) and one extracted startup run (~4.7 min at
       slow_cold) were measured, and the merged extraction kept the whole run at
       ~121 core-minutes (signoff run of 20:40). With the model bench and the second
       circuit fault, the CI run of 3d05c94 took 140 core-minutes (28.4 min on 8 cores).
     - README states the last CI run's time and core count.
     - closed
   * - R10
     - A scrambled common-centroid array is invisible to every check.
     - medium
     - The planted layout fault is a slip that LVS sees with margin (one INP-side unit's
       bottom plate on the INN-side gate net of pair 1).
     - [[fault]] in signoff/stack.toml, reported caught.
     - closed
   * - R11
     - The output's sign was stated nowhere; OUT falls when INP rises.
     - low
     - The sign is stated in the README's pin table.
     - Row out_inverting (tone.phase_deg, 90-270 deg) at five corners.
     - closed
   * - R12
     - The area budget did not hold on the generator's 31.8 um MIM pitch.
     - low
     - Budget re-based on the drawn cell.
     - signoff's stack.area_um2 (1,890,700 um2) in the README.
     - closed
   * - R13
     - A user's own testbench found no operating point (-238 dB at 1 kHz without the aids).
     - medium
     - doc/datasheet.md, section 7, tells an integrator how to simulate the IP (the aids,
       the edit for another instance name, start values from an aided power-up).
     - `make example`: benches/example_user.sp instantiates the IP as Xafe1 and must meet
       the gain row (80.64 dB at tt, datasheet section 7).
     - closed
   * - R14
     - The gain stage's inputs XN and XP carried a pseudo-resistor's n-well, whose junction
       to the substrate (not in the kit's MOS model, ~0.75 pA at 70 C) outweighs the
       pseudo-resistor's femtoamperes: aid-free, XP settled near 0.03 V at 70 C.
     - high
     - No n-well on a held node: the gain stage's pseudo-resistor wells and the reset
       switches' wells at VREF (XRN1's at FB); every n-well's junction in the gain stage
       and the buffer written in as the kit's isolbox (signoff refuses ddnwpsub itself,
       see signoff/pending). The summer's fix (wells at VSB) stopped the supply dip's
       return at three corners and was taken back. doc/blocks.md, section 10, lists
       every held node.
     - Rows held_gain (both ranges) and held_summer at five corners, block decks
       benches/held_gain.sp and held_summer.sp. The planted fault
       tests/faults/gain_held_well.patch (XRP2's well on XP with its junction) must fail
       held_gain.
     - closed for the gain stage; open for the summer (its wells still on the gates) and
       the stack (no row, no well junction in the drawn netlist), both in signoff/pending
   * - R15
     - Fast-settle was a timer from power-on: after a 100 ms supply ramp it ended at
       1.75 V and left the stack mis-biased (~23 dB of gain lost at tt), and a dip never
       re-armed it.
     - high
     - A VSS-referred detector (an rhigh divider against the VREF string's tap, with
       hysteresis) starts the timer above 2.32-2.86 V and resets it below 2.18-2.68 V.
     - Rows ramp_gain, dip_gain, ramp_cm and dip_cm at five corners (benches/ramp.sp: a
       100 ms ramp from zero charge, then a 1 ms dip to 2.0 V). The startup row keeps its
       1 ms ramp.
     - closed
   * - R16
     - OUT followed VDD: VREF and VB were taps of a VDD divider, and supply rejection was
       61-67 dB in the low range.
     - high
     - VREF and VB referred to VSS (a unit current into rppd strings).
     - Rows psrr_high and psrr_low (benches/ac.sp: differential gain over supply-to-OUT
       gain, the worst from 100 Hz to 4 kHz) at five corners.
     - closed
   * - R17
     - The sign-off depended on the order of the extracted elements: the power-up
       converged or not at the fast-settle release with Magic's order.
     - high
     - The extraction in one canonical order and naming (layout/pex.py). FS and FSB, and
       the gain stage's reset lines SB and S, each through 3 Mohm of rhigh into 2.25 pF
       (13-30 us edges), and the gain stage's release logic on 10 um channels. Start values for every node of the run's own netlist but the
       range logic.
     - tests/test_pex.py; two clean-clone CI runs with equal extracted netlists (md5);
       `make shuffle` (not in CI): power-ups on three seeded random orders of the
       extracted stack at fast_cold and slow_cold, each with a run on start set 1
       (results in doc/design-notes.md, section 15).
     - closed
   * - R18
     - The MIMs of summer, gain, buffer and bias were written larger than the generator
       draws (30 um), so LVS would fail once they are drawn.
     - medium
     - The gain stage's, the buffer's and the bias block's MIMs written as units of at most
       30 um with m = N, each the area of the plate it replaces; loop_gain and the band
       edges rerun in CI. The summer's went back with its R14 fix (signoff/pending).
     - LVS of each block when it is drawn (later); until then the rows that move
       (pm_gain_high, pm_gain_low, flo_high, flo_low, fhi_high, fhi_low).
     - fixed in the netlists of gain, buffer and bias, open for the summer; the test comes
       with the drawn blocks (later)
   * - R19
     - The layout script carries a small router, and one input-device centroid is off by
       4% of the row pitch.
     - low
     - Fixed routes and equal finger counts per row when the stack is redrawn.
     - The script's length and the finger table in the design notes.
     - open: later, with the redrawn stack
   * - R20
     - A user's testbench reaches the operating point only through the power-up and aids
       that name internal nets by instance path.
     - medium
     - Start values inside each block as .nodeset lines; a plain deck under any instance
       name.
     - A plain deck that meets the gain rows at every corner.
     - open: later, with the plain deck
   * - R21
     - Detector thresholds scale with IBIAS: a reference rising with a slow supply ends
       fast-settle early; the gain fails.
     - medium
     - Documented: IBIAS at 1 uA throughout power-up (doc/blocks.md, section 8).
     - No bench: ramp rows drive IBIAS at 1 uA.
     - documented
