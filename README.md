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

@RESULTS@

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

`make layout` draws and extracts the stack (build/layout/), `make blocks` runs the
design-aid block decks at tt. CI (`.ci/run`) installs what it uses into build/venv and
calls `make test`. doc/stack_layout.png is made by `layout/stack_png.py` from
build/layout/stack.gds.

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
| benches/ | the benches; include/ (drive, aids, start values, open-loop wrapper); blocks/ (design-aid decks) |
| engafe/ | bench.py (a bench from its own power-up), measure.py, post.py (the benches' figures), wrdata.py |
| layout/ | stack.tcl (Magic), resistor_layers.py, extract.tcl, pex.py, stack_png.py |
| signoff/ | eng_afe.toml, stack.toml, the lock's copies (never edited), pending |
| tests/ | pytest cases; cases/ (hand-written bad inputs); faults/ (planted faults) |
| doc/ | blocks.md (ports and bias contract), design-notes.md, design_review.rst, stack_layout.png |
| model/ | not created yet: the Verilog-A model is listed in signoff/pending |
