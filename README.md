# HOIST

HOIST, the High-Order Incremental Stage Toolkit, is a library of layout primitives for the SKY130 1.8 V devices (nfet_01v8, pfet_01v8 and cap_mim_m3_1), and the first accumulator of a second-order ramp converter for a 12 to 14 bit bridge-sensor readout, built from that library and signed off on its extraction. Python generators draw every device from the kit's rules through Magic, Jinja2 templates write the netlists, and ngspice benches measure each cell at the five corners of the specification. No kit cell or kit device generator is used.

## Getting started

You need the sky130A kit under PDK_ROOT, Magic, Netgen, ngspice, OpenVAF, KLayout and xschem on PATH, a python3 that can make a virtual environment, and the sign-off command `signoff`, which judges what the project builds. Then two commands build and check everything.

```
make
make test
```

`make` creates a virtual environment in build/venv and installs the packages of requirements.txt into it once. It then builds every layout, netlist, bench and view into build/, runs the project's ring and centroid checks, runs `signoff run signoff/primitives.toml` and `signoff run signoff/accumulator.toml`, and prints the converter's resolution from the measured noise. `make test` sets up the same environment and runs the tests with pytest, spread by pytest-xdist over one worker for each core that the run may use. The environment avoids a plain pip install, which a Debian system Python refuses as externally managed. Only a sign-off run whose last line is SIGNOFF PASS is signed off. Nothing under build/ is committed. On clean clones with an empty HOME, `env HOME= make` on commit 29cec83 ended both sign-offs, SIGNOFF OPEN for the library on its pending ring items and SIGNOFF PASS for the accumulator, and wrote the datasheet, and `env HOME= make test` passed on commit 86fd36d within CI (see Continuous integration).

## What you get

| cells and views | where |
|---|---|
| the primitives in three or four sizes, the OTA and the accumulator, as Magic cells and GDS | build/mag, build/gds |
| their SPICE netlists, every transistor with the junctions of its drawn fingers | build/spice |
| the bench decks | build/benches |
| the sign-off runs, with every bench log at every corner | build/signoff/primitives, build/signoff/accumulator |
| the accumulator's LEF abstract, written by Magic's lef write in the build and judged by the sign-off's lef check and against the committed copy | lef/accumulator.lef, build/lef |
| the accumulator's datasheet, generated from one sign-off run with its pictures | doc/datasheet/accumulator.rst, build/datasheet |
| xschem symbols of the accumulator and the OTA, each including the netlists of its cell, and a testbench schematic of the accumulator | xschem/accumulator.sym, xschem/ota.sym, xschem/accumulator_tb.sch, build/xschem |
| the accumulator's behavioural model in Verilog-A, compiled by OpenVAF, and its card for each corner, generated from a sign-off run | models/accumulator.va, models/accumulator_CORNER.spice, build/model |

## Guides

| guide | what it covers |
|---|---|
| doc/primitives.rst, Primitive library | every primitive, its ports, sizes and sign-off figures, the ring check and the centroid check |
| doc/ota_topology.rst, OTA topology study | the two OTA candidates measured side by side in the integration stage |
| doc/ota.rst, OTA | the OTA's circuit, operating point, layout, benches and every figure on the schematic and the extraction |
| doc/accumulator.rst, Accumulator | the accumulator's circuit, phases, layout, settle bench, every settle figure at each corner, its droop, injection and the converter's offset and INL |
| doc/loop_model.rst, Loop model of the ramp converters | the loop model of the paper's converters and its tables |
| doc/design_review.rst, Design review table | each finding of the design reviews, its fix and the test or run that covers it |
| doc/xschem.rst, xschem views | the symbols, what they include and how the testbench is netlisted and run |
| doc/model.rst, Behavioural model of the accumulator | the Verilog-A model, its cards and the sources of their parameters, and how it compares with the transistor level in settling and in a conversion |
| doc/datasheet/accumulator.rst, Accumulator datasheet | the accumulator's function, pins, phases, every row of the specification with its worst corner, the figures of every corner and its pictures, from the run that its header names |

## Commands

| command | what it does |
|---|---|
| `make layout` | writes build/mag, build/gds, build/spice and build/benches |
| `make rings` | builds, then runs the ring check on every GDS |
| `make centroids` | builds, then runs the centroid check on every pair, mirror and capacitor array, on the pair and load placed in the OTA, and on Cs and Cf, the pair and the load placed in the accumulator |
| `make signoff` | builds, then runs the sign-off of the primitive library and of the first accumulator |
| `make ota-schematic` | runs the OTA's benches with the OTA on its schematic into build/signoff/ota_schematic |
| `make resolution` | prints the converter's resolution from the noise bench of the last accumulator sign-off |
| `make test` | runs the tests over every core |
| `make loop` | prints the tables of the loop model |
| `make study-review` | runs the stand-in decks behind the design review table |
| `make study-switch` | prints the conductance of one switch finger at ss_cold for several widths |
| `make study-ota` | runs the OTA topology study, both candidates with both capacitor sizes, and prints every figure |
| `make study-ota-point` | prints the OTA's operating point, capacitances and open-loop response at the five corners |
| `make study-ota-settle` | runs the topology study's settle deck on the OTA in the integration stage at the five corners |
| `make study-reset-switch` | prints the on-resistance at ss_cold and the current of the open switch at ff_hot and ss_hot of each reset switch candidate |
| `make settle-schematic` | runs the settle bench with the accumulator and every cell inside it on the schematic into build/signoff/settle_schematic |
| `make study-accumulator-settle` | runs the settle bench with the accumulator on its schematic and its cells on the extraction of the last accumulator sign-off, and fails past the settling or supply-current limit |
| `make study-droop` | prints the current into the virtual ground from each element of the accumulator at three output levels and the five corners, on the same extraction |
| `make study-settle-step` | runs the settle bench at 0.5, 1, 1.5 and 2 ns maximum steps on the accumulator's extraction from the last accumulator sign-off |
| `make study-settle-step-schematic` | runs the settle bench at 0.5 and 1 ns maximum steps with the accumulator and every cell inside it on the schematic |
| `make study-noise-cost` | runs the noise bench as built and as it was before, at 50 and 25 points a decade with an operating point of its own, on the extraction from the last accumulator sign-off |
| `make converter` | prints the converter's offset and INL at N = 128 from the settle and ac benches of the last accumulator sign-off |
| `make converter-schematic` | prints the same with the settle figures of `make settle-schematic` |
| `make model` | compiles the accumulator's behavioural Verilog-A model, models/accumulator.va, with OpenVAF into build/model |
| `make model-cards` | writes the model's corner cards from the last accumulator sign-off into CARDS, build/model/cards unless you set it; `make model-cards CARDS=models COMMIT=HASH` refreshes the committed cards |
| `make study-model-settle` | runs the settle bench that `make layout` wrote on the model at the five corners with the cards in CARDS |
| `make model-compare` | holds the model's settle figures to those of the last accumulator sign-off and fails past a tolerance |
| `make model-conversion` | runs a first-order conversion of 128 cycles on the model at tt and ff_hot with the cards in CARDS and fails where a code lies more than one from the loop model's code with the figures of the last accumulator sign-off |
| `make model-cards-check` | fails where a committed card differs from the one in CARDS by more than 1e-4 of a value |
| `make datasheet` | writes the accumulator's datasheet from the last accumulator sign-off into build/datasheet, or into OUT |

## Continuous integration

Continuous integration runs `.ci/run`, which installs the system packages it uses, runs `make test`, which sets up build/venv, then the loop model, `make rings centroids`, the study runs and both sign-offs. It then runs the leak study on the cells' extraction of the accumulator sign-off, compiles the behavioural model, writes its cards from that sign-off, runs the settle bench and the conversion on it and holds both to the transistor level and the loop model, checks the committed cards against the ones it wrote (while signoff/pending lists hoist:miss:model_line_ss_hot, the card generator's refusal at ss_hot passes and none of these model stages after it runs), prints the converter's offset and INL and the resolution, regenerates the datasheet into build/datasheet and ends with signoff/pending. It prints the time of each stage as it ends, and the time of each check of the accumulator's sign-off. CI must end within 60 minutes on two cores and is budgeted at 40. On a clean clone of commit 86fd36d, `env HOME= taskset -c 0,1 .ci/run` took 45 min 37 s and passed, with 739 tests passed and 6 expected failures, each listed in signoff/pending. The tests took 213 s, the primitive library's sign-off 88 s and the accumulator's sign-off 2302 s, of which its benches took 1012 s and its planted faults 1290 s. The droop study took 76 s, and the behavioural model's cards, settle runs, conversion and card check 22 s together. That run is over the 40-minute budget, and most of the overrun is the machine's speed on the day. The settle bench's deck at tt on that run's extraction took 215 s of transient time on one core with nothing else running, and 191 s without the bias line's reads beside a CI run on two other cores, against 99 s to 104 s alone in the plan's measurements of its transient. The accumulator's sign-off took 1210 s on commit 2785018. The accumulator's sign-off takes most of the time, since its settle bench and the fault tail_quarter each simulate the whole extraction at five corners. With the settle bench at its earlier 0.5 ns step and the tests run one after another, CI took 50 min 13 s and 57 min 49 s on two commits of the accumulator's layout.

## Open items

signoff/pending lists every row, cell, view and fault that is not signed off yet, and CI prints it at the end of each run. A bare ring cell holds no device, and the sign-off command's LVS refuses a schematic without one. Those six LVS items therefore stay open with a reason that starts with 'tool:'. The ring check and the LVS of the four tgates, whose rings come from the same drawing code, stand in for them.
