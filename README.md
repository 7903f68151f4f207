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
  IBIAS --->| cascode mirrors VBN VBNC VBP VBPC, ITOP 18 uA, VREF (VDD/2), VB (0.3 VDD), |
  (1 uA)    | fast-settle FS/FSB for ~15 ms after power-up                              |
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
| OUT | output | single-ended, DC near 0.3 VDD + 0.65 V, drives 5 pF |
| RANGE | input | static CMOS level: VDD = high range (80 dB), VSS = low range (60 dB) |
| IBIAS | input | 1 uA reference current sourced from VDD into the pin, counted in the supply |

## 3. Results

Every figure below is from one run: `.ci/run` in a fresh clone of commit a8e2340 with an
empty HOME on 2026-12-23, 8 cores, 27.5 minutes in all (138 core-minutes: on two cores
about 70 minutes, inside CI's 120), whose `signoff run signoff/eng_afe.toml` gave SIGNOFF
OPEN (not signed off; only model_noise, which has no model yet, is open). The circuit
has not changed since. The stack_noise_1k row is from `signoff run signoff/stack.toml
--only spec`, after that configuration took the whole circuit's simulator options (in
that CI run, without them, its power-up stalled at fast_cold and its operating point
failed at fast_hot). The last CI run, of commit 5617a9b (8 cores, 23 minutes, 134
core-minutes), was green: SIGNOFF OPEN for both configurations, every figure of the table
repeated but the settle rows, which moved by under 1 uV (settle_to_low 0.0026 mV at tt,
settle_to_high 0.0287 mV at fast_cold), and stack_noise_1k at every corner as above. "Worst" is the worst of the five
corners (tt, slow_cold, slow_hot, fast_cold, fast_hot), or of the 100 mismatch runs for
cmrr. Source: every row is simulated on transistors with the stack's extracted layout
and the other four blocks as schematics (signoff's table calls this "met on the
schematic", since not every block is drawn).

| row | limit | tt | worst (corner) | state |
|---|---|---|---|---|
| noise_1k | <= 10 nV/rtHz | 7.73 | 8.98 (fast_hot) | met |
| noise_int | <= 0.9 uVrms | 0.457 | 0.536 (fast_hot) | met |
| gain_high | 77-83 dB | 80.22 | 77.92 (fast_hot), 81.91 (slow_cold) | met |
| gain_low | 57-63 dB | 60.40 | 58.13 (fast_hot), 62.07 (slow_cold) | met |
| flo_high / flo_low | 20-200 Hz | 84.2 / 86.9 | 58.3 / 59.9 (slow_cold), 134.5 / 140.4 (fast_hot) | met |
| fhi_high / fhi_low | >= 4 kHz | 7013 / 42233 | 5446 / 33150 (slow_hot) | met |
| cmrr (20 seeds at each corner) | >= 60 dB | - | 71.46 (fast_hot sample 10); all 100 runs 71.5-76.3 | met |
| settle_to_low / to_high | <= 10 mV | 0.0021 / 0.021 | 0.0034 (fast_hot) / 0.030 (fast_cold) | met |
| isupply (tt only) | <= 30 uA | 26.21 | - | met |
| function_tt / function | 77-83 dB | 80.22 | 77.92 (fast_hot) | met |
| pm_cmfb1 / 2 / 3 | >= 45 deg | 58.8 / 72.4 / 63.1 | 48.7 (slow_cold) / 64.0 / 59.2 (fast_hot) | met |
| pm_gain_high / low | >= 45 deg | 93.0 / 108.6 | 92.8 / 104.5 (fast_cold) | met |
| startup | <= 50 mV | 1.03 | 2.77 (fast_hot) | met |
| model_noise | <= 15 % | - | - | open: the model is not built |
| nef (stretch, tt) | <= 1.5 | 1.37 | - | met |
| noise_1k_stretch (tt) | <= 7 nV/rtHz | 7.73 | - | missed by 0.73 (stretch, gates nothing) |
| stack_noise_1k (stack alone) | <= 10 nV/rtHz | 7.12 | 7.98 (slow_hot) | met |
| startup_gain (own) | 77-83 dB | 80.17 | 77.92 (fast_hot) | met |
| gain_cm_minus / plus (own) | 77-83 dB | 80.19 / 80.25 | 77.88 / 77.95 (fast_hot) | met |
| go_linear_to_low / high (own) | <= 0.8 V | 0.0014 / 0.0083 | 0.0019 / 0.0096 (fast_cold) | met |
| out_inverting (own) | 90-270 deg | 175.8 | 172.4 (slow_hot) | met |

The drawn stack is 1762.7 x 1072 um, 1,890,700 um2 (signoff's stack.area_um2) against
the ~1.7 mm2 planned before routing; the capacitor field with its dummy ring takes 1.60
mm2 of it. Its DRC finds one item, MIM.gR: 1,353,600 um2 of MIM against the kit's
recommended 174,800 um2 per chip (design review R8, listed in signoff/pending). LVS
matches. Both planted faults (tests/faults/) are reported caught: the layout fault by
LVS, the circuit fault by gain_low.

## 4. Sign-off

`signoff` is the project's sign-off command, a tool that the project needs and does not
contain (`signoff help`). Its last line is the verdict, and only **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that all that failed is on the pending list,
`signoff/pending`, which CI prints with each item's reason. Two configurations are run:

| configuration | kind | what it judges |
|---|---|---|
| signoff/stack.toml | analog | the drawn stack: DRC (the kit's KLayout deck), LVS (Magic and netgen), its own noise row on the extracted netlist, the planted layout fault |
| signoff/eng_afe.toml | models | the specification's rows on the whole circuit at five corners and 100 mismatch runs, with the stack extracted and the other four blocks as schematics; the planted circuit fault |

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
| `make plots RUN="..."` | the datasheet's curves and its characteristics table from a finished signoff run |

CI (`.ci/run`) installs what it uses into build/venv and calls `make test`.
doc/stack_layout.png is made by `layout/stack_png.py` from build/layout/stack.gds.

## 6. Simulating the whole circuit

ngspice's DC operating point does not converge on the whole circuit by itself: 20 nodes
are held only by pseudo-resistors (1e11-1e16 ohm), and the bias and common-mode loops
have more than one solution. Every whole-circuit bench is therefore a command
(`engafe/bench.py`) that, for each corner and mismatch sample, first powers the circuit
up from zero charge on the run's own models and netlist (`benches/powerup.sp`, with the
bench aids closed, stopped when fast-settle has ended) and takes the block-level node
voltages at its end as Newton's first guess. The aids (`benches/include/dcaid.spice`)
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
