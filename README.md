# eng_afe: ENG recording front end on IHP SG13G2

An electroneurogram (ENG) recording front end for implantable nerve-stimulator chips, on
IHP SG13G2 sg13_hv devices, 3.0-3.6 V, 0-70 C: 80 dB (high range) or 60 dB (low range)
from 100 Hz to beyond 4 kHz, about 7.7 nV/rtHz at its input at 1 kHz on about 26 uA.
Three complementary differential pairs in weak inversion are stacked between the rails
and share one 18 uA current (current reuse, after "Very low noise, minimum power
amplifiers for implantable medical applications", doctoral thesis, Universidad Nacional
del Sur, 2016, chapter III). Every block is a hand-written SPICE subcircuit in `spice/`,
one block a file; `spice/eng_afe.spice` wires them. The input stage (`stack`) is drawn
(`layout/stack.tcl`) and every whole-circuit bench simulates it extracted.

## 1. Block diagram

```
            +------------------------- bias (spice/bias.spice) ---------------------------+
  IBIAS --->| cascode mirrors VBN VBNC VBP VBPC, ITOP 18 uA, VREF 1.45 V, VB 0.95 V       |
  (1 uA)    | fast-settle FS/FSB ~15.5 ms after VDD > 2.3-2.9 V, re-armed by a dip        |
            +----+-------------------+------------------+------------------+--------------+
                 | ITOP, FS          | FS               | VREF, FS         | VB
                 v                   v                  v                  v
 INP --+-->+-----------+  OUT1..3 +--------+ SUMP  +-------------+ GO  +-----------+
       |   |  stack    |---------->| summer |------>| gain        |---->| buffer    |--> OUT
 INN --+-->| 3 stacked |  (P/N)    | current|------>| Cin3/Cf,    |     | Chp-Rhp   |   (5 pF)
           | pairs,    |           | ratio  | SUMN  | x290 / x29  |     | high-pass,|
           | 12 C_in,  |           | x1.98  |       | RANGE, reset|     | follower  |
           | 3 CMFB    |           +--------+       +------+------+     +-----------+
           +-----------+                                   ^ RANGE (VDD: high, VSS: low)
```

Own gains at tt (design-aid decks in `benches/blocks/`): stack ~20 per pair with its
input divider, summer 1.98, gain stage 284 / 29, buffer 0.96.

## 2. Pins

The pins of `eng_afe` are listed below. The output is inverting: OUT falls when INP rises
(the tone bench's fitted phase at 1 kHz is 172-179 deg over the five corners, held by the
project's row out_inverting).

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | regulated 3.0 to 3.6 V |
| INP, INN | input | electrode, AC-coupled on chip; OUT = -A (INP - INN) in band |
| OUT | output | single-ended, at rest near VB + 0.65 V (~1.6 V at tt), drives 5 pF |
| RANGE | input | static CMOS level: VDD = high range (80 dB), VSS = low range (60 dB) |
| IBIAS | input | 1 uA reference current sourced from VDD into the pin whenever its headroom allows, also while VDD ramps (doc/blocks.md, section 8); counted in the supply |

## 3. Results

Every figure below is from one run: `.ci/run` in a fresh clone of commit 10290ed with an
empty HOME on 2026-12-24, 8 cores, 39.5 minutes in all (219 core-minutes of CPU time, so
about 110 minutes on two cores, inside CI's 120, but above the 170 core-minutes budgeted,
see signoff/pending). `signoff run signoff/stack.toml` gave SIGNOFF OPEN (DRC's MIM.gR
alone, design review R8) and `signoff run signoff/eng_afe.toml` gave SIGNOFF PASS (36 of
36 rows, the three planted circuit faults caught). The last CI run, of commit 4ad3387
(only documents and signoff/pending changed after 10290ed), took 36.1 minutes on 8 cores
with an empty HOME on 2026-12-25 (199 core-minutes by /usr/bin/time) and gave the same
two verdicts, 36 of 36 rows and 3 of 3 circuit faults; its figures were not copied here.
"Worst" is the worst of the five corners (tt, slow_cold, slow_hot, fast_cold, fast_hot),
of both ranges for held_gain, or of the 100 mismatch runs for cmrr. The source says what
was simulated: transistor rows run the stack from its extracted layout and the other four
blocks as schematics (signoff's table calls these "met on the schematic", since not every
block is drawn), the held-node rows are block decks without the stack, and model rows come
from the model bench (doc/datasheet.md, section 9). The same table, made by doc/plots.py
from that run, is section 4 of doc/datasheet.md.

| row | limit | unit | tt | worst (corner) | source |
|---|---|---|---|---|---|
| noise_1k | <= 10 | nV/rtHz | 7.731 | 8.983 (fast_hot) | extracted stack, schematic other blocks |
| noise_int | <= 0.9 | uVrms | 0.4576 | 0.5364 (fast_hot) | extracted stack, schematic other blocks |
| gain_high | 77 to 83 | dB | 80.21 | 77.90 (fast_hot) | extracted stack, schematic other blocks |
| gain_low | 57 to 63 | dB | 60.39 | 62.07 (slow_cold) | extracted stack, schematic other blocks |
| flo_high | 20 to 200 | Hz | 82.42 | 58.16 (slow_cold) | extracted stack, schematic other blocks |
| fhi_high | >= 4000 | Hz | 7014 | 5448 (slow_hot) | extracted stack, schematic other blocks |
| flo_low | 20 to 200 | Hz | 85.31 | 59.87 (slow_cold) | extracted stack, schematic other blocks |
| fhi_low | >= 4000 | Hz | 42205 | 33142 (slow_hot) | extracted stack, schematic other blocks |
| cmrr | >= 60 | dB | - | 71.72 (fast_hot sample 6) | extracted stack, schematic other blocks |
| settle_to_low | <= 10 | mV | 0.001930 | 0.004570 (slow_cold) | extracted stack, schematic other blocks |
| settle_to_high | <= 10 | mV | 0.01928 | 0.03211 (fast_hot) | extracted stack, schematic other blocks |
| isupply | <= 30 | uA | 26.42 | 26.42 (tt) | extracted stack, schematic other blocks |
| function_tt | 77 to 83 | dB | 80.21 | 80.21 (tt) | extracted stack, schematic other blocks |
| function | 77 to 83 | dB | 80.21 | 77.89 (fast_hot) | extracted stack, schematic other blocks |
| pm_cmfb1 | >= 45 | deg | 58.82 | 48.67 (slow_cold) | extracted stack, schematic other blocks |
| pm_cmfb2 | >= 45 | deg | 72.41 | 64.01 (fast_hot) | extracted stack, schematic other blocks |
| pm_cmfb3 | >= 45 | deg | 63.14 | 59.15 (fast_hot) | extracted stack, schematic other blocks |
| pm_gain_high | >= 45 | deg | 93.00 | 92.83 (fast_cold) | extracted stack, schematic other blocks |
| pm_gain_low | >= 45 | deg | 108.5 | 104.3 (fast_cold) | extracted stack, schematic other blocks |
| startup | <= 50 | mV | 1.027 | 2.769 (fast_hot) | extracted stack, schematic other blocks |
| model_noise | <= 15 | % | 0.5138 | 2.064 (fast_hot) | model |
| nef | <= 1.5 (stretch) | - | 1.379 | 1.379 (tt) | extracted stack, schematic other blocks |
| noise_1k_stretch | <= 7 (stretch) | nV/rtHz | 7.731 | 7.731 (tt) | extracted stack, schematic other blocks |
| startup_gain | 77 to 83 | dB | 80.19 | 77.89 (fast_hot) | extracted stack, schematic other blocks |
| gain_cm_minus | 77 to 83 | dB | 80.18 | 77.86 (fast_hot) | extracted stack, schematic other blocks |
| gain_cm_plus | 77 to 83 | dB | 80.24 | 77.92 (fast_hot) | extracted stack, schematic other blocks |
| go_linear_to_low | <= 0.8 | V | 0.0001493 | 0.0006616 (slow_hot) | extracted stack, schematic other blocks |
| go_linear_to_high | <= 0.8 | V | 0.0002611 | 0.003905 (slow_hot) | extracted stack, schematic other blocks |
| out_inverting | 90 to 270 | deg | 175.7 | 172.4 (slow_hot) | extracted stack, schematic other blocks |
| model_gain_high | 77 to 83 | dB | 80.37 | 82.06 (slow_cold) | model |
| ramp_gain | 77 to 83 | dB | 80.17 | 77.84 (fast_hot) | extracted stack, schematic other blocks |
| dip_gain | 77 to 83 | dB | 80.19 | 77.88 (fast_hot) | extracted stack, schematic other blocks |
| ramp_cm | <= 50 | mV | 1.002 | 2.604 (fast_hot) | extracted stack, schematic other blocks |
| dip_cm | <= 50 | mV | 1.023 | 2.769 (fast_hot) | extracted stack, schematic other blocks |
| psrr_high | >= 80 | dB | 82.54 | 81.32 (fast_hot) | extracted stack, schematic other blocks |
| psrr_low | >= 80 | dB | 82.66 | 81.28 (fast_hot) | extracted stack, schematic other blocks |
| held_gain | <= 100 | mV | - | 3.935 (slow_cold rng=0) | block deck: schematic bias, gain, buffer |
| held_summer | <= 100 | mV | 0.2226 | 3.764 (slow_cold) | block deck: schematic bias, summer |

| row (signoff/stack.toml) | limit | unit | tt | worst (corner) | source |
|---|---|---|---|---|---|
| stack_noise_1k | <= 10 | nV/rtHz | 7.120 | 7.980 (slow_hot) | extracted stack alone |

The rows that the project added with its third design review: held_gain and held_summer
(aid-free levels of the held nodes, R14), ramp_gain, dip_gain, ramp_cm and dip_cm (a
100 ms supply ramp from zero charge and a 1 ms dip to 2.0 V, with IBIAS at its 1 uA
throughout, R15), psrr_high and psrr_low (supply rejection from 100 Hz to 4 kHz, R16).
The extracted netlist that every whole-circuit bench simulates is written in one canonical
order: five extractions of the drawn stack, in five fresh clones (the CI runs of 798e6d0,
c154c1f, 154ac4f twice and 10290ed), gave the same file (md5
f0a5034da9a307c3ce59a110b0680f42).

The drawn stack is 1762.7 x 1072 um, 1,890,700 um2 (signoff's stack.area_um2); the four
undrawn blocks are estimated at 280,600 um2 before routing (doc/datasheet.md, section 6),
about 2.17 mm2 in all. The IP holds about 1,503,900 um2 of MIM against the kit's
recommended 174,800 um2 per chip (design review R8, listed in signoff/pending). LVS
matches. The four planted faults (tests/faults/) are reported caught: the layout fault by
LVS, the switched-capacitor fault by gain_low, the summer's bleed width by the model's
model_gain_high, and the gain stage's pseudo-resistor well on XP by held_gain.

The model's agreement at each corner is in doc/datasheet.md, section 9. `make records` and
`make artefact`, run on commit 52b7be1 and not part of CI, are in section 10: on the
model every artefact recovered (6.3 ms in the high range and 10.3 ms in the low range
after a 5 mV differential artefact, 3.4 ms after a 150 mV common-mode one) with a
spike-band SNR of 16.0 and 15.7 dB. On transistors the differential artefact agrees with
the model (10.86 against 10.32 ms) and the common-mode one does not (0.08 against
3.43 ms), which is listed in signoff/pending. Neither was rerun on the circuit of 10290ed.

## 4. Sign-off

`signoff` is the project's sign-off command, a tool that the project needs and does not
contain (`signoff help`). Its last line is the verdict, and only **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that all that failed is on the pending list,
`signoff/pending`, which CI prints with each item's reason. Two configurations are run:

| configuration | kind | what it judges |
|---|---|---|
| signoff/stack.toml | analog | the drawn stack: DRC (the kit's KLayout deck), LVS (Magic and netgen), its own noise row on the extracted netlist, the planted layout fault |
| signoff/eng_afe.toml | models | the specification's rows on the whole circuit at five corners and 100 mismatch runs, with the stack extracted and the other four blocks as schematics; the behavioural model against the transistors at each corner (the model bench); the two planted circuit faults |

## 5. Commands

    make          every whole-circuit bench at tt, with its figures
    make test     what CI runs: the layout and its extraction, pytest, `signoff run` on
                  signoff/stack.toml and on signoff/eng_afe.toml, then signoff/pending

Other targets, none of them in CI:

| target | what |
|---|---|
| `make layout` | draws and extracts the stack (build/layout/) |
| `make blocks` | the design-aid block decks at tt |
| `make model-tt` | the model bench at tt, which writes the model's parameter card (model.inc) |
| `make records` | seconds of nerve bursts with stimulation artefacts on the model, both ranges (doc/records.csv, doc/record.png) |
| `make artefact` | stimulation artefacts on transistors against the model over 50 ms (doc/artefact.csv) |
| `make example` | the IP under another instance name in a user's own testbench (datasheet section 7) |
| `make shuffle` | power-ups on three seeded random orders of the extracted stack at fast_cold and slow_cold, each with the isupply deck on start set 1 (design review R17) |
| `make plots RUN="..."` | the datasheet's curves and its characteristics table from a finished signoff run |

CI (`.ci/run`) installs what it uses into build/venv and calls `make test`.
doc/stack_layout.png is made by `layout/stack_png.py` from build/layout/stack.gds.

## 6. Simulating the whole circuit

ngspice's DC operating point does not converge on the whole circuit by itself: 22 nodes
are held only by pseudo-resistors (1e11-1e16 ohm), and the bias and common-mode loops
have more than one solution. Every whole-circuit bench is therefore a command
(`engafe/bench.py`) that, for each corner and mismatch sample, first powers the circuit
up from zero charge on the run's own models and netlist (`benches/powerup.sp`, with the
bench aids closed, to 22 ms, past fast-settle's end and the gain stage's delayed release)
and takes the voltage of every node of the IP at its end as Newton's first guess, the
nodes inside the kit's devices and the extraction's unnamed nets included, the gain
stage's range logic left out (its level follows RANGE). A run whose operating point falls
back to a transient one is repeated once without the bias block's values. The aids (`benches/include/dcaid.spice`)
put an element across each pseudo-resistor: a 1e15 H inductor in small-signal benches, a
1 ohm switch opened 1 ns after the operating point in transient ones. They are bench
elements, never in a block. The start-up bench uses neither aid nor start values: it
ramps the supply from zero charge and runs 1 s. doc/design-notes.md gives the failures
that led here, and the comparison of the aided state with the start-up's.

The stack's extracted netlist is the project's own (`layout/extract.tcl`,
`layout/pex.py`, given to signoff as `extracted`): Magic's capacitance extraction with
parallel devices merged as netgen merges them, identical MIM units in parallel as
m = N, and the capacitors of floating poly pieces left out. It keeps every device and
36 pF of wiring capacitance, and one cmrr run takes ~35 s instead of ~2.8 core-minutes.

## 7. Layout of the tree

| folder | what |
|---|---|
| spice/ | the blocks (stack, summer, gain, buffer, bias) and eng_afe.spice |
| benches/ | the benches; include/ (drive, aids, start values, open-loop wrapper); blocks/ (design-aid decks); model_blocks.sp and model.sp (the model bench); records.sp, records_noise.sp, artefact.sp (records); example_user.sp, example_powerup.sp (the IP in a user's testbench) |
| engafe/ | bench.py (a bench from its own power-up), measure.py, post.py (the benches' figures), wrdata.py, records.py (long records on the model), artefact.py (artefact on transistors against the model) |
| model/ | eng_afe.va (the Verilog-A model), fit.py (its parameters from block runs), bench.py (the model bench) |
| layout/ | stack.tcl (Magic), resistor_layers.py, extract.tcl, pex.py, stack_png.py |
| signoff/ | eng_afe.toml, stack.toml, the lock's copies (never edited), pending |
| tests/ | pytest cases; cases/ (self-written bad inputs); faults/ (planted faults) |
| doc/ | datasheet.md, blocks.md (ports and bias contract), design-notes.md, design_review.rst, the datasheet's PNG plots, plots.py (their generator), records.csv and artefact.csv (results of `make records` and `make artefact`) |
