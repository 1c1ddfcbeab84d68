# HOIST

HOIST, the High-Order Incremental Stage Toolkit, is a library of layout primitives for the SKY130 1.8 V devices (nfet_01v8, pfet_01v8 and cap_mim_m3_1). The library is the ground for the first accumulator of a second-order ramp converter for a 12 to 14 bit bridge-sensor readout. Each primitive is a Python generator that draws its devices from the kit's rules, writes a Magic Tcl script, and lets Magic save the cell as .mag and GDS. A Jinja2 template writes the matching SPICE netlist, where every transistor carries the drain and source areas and perimeters (ad, as, pd, ps) of its own drawn fingers, computed from the finger geometry that draws it: a diffusion between two gates gives each finger half, an end diffusion goes whole to its finger, and each perimeter counts the gate edge, which the kit's models take off (permod = 1). No kit cell or kit device generator is used.

## Primitives

Each primitive comes in three sizes, named after the primitive and the size, such as tgate_s, tgate_m and tgate_l. The diffpair also comes in a fourth size, xl, and the tgate in a fourth size, long, the low-leakage reset switch of the accumulator. Every transistor and every capacitor array sits inside its own guard ring, so each cell is clean on its own. Every port is labelled on metal in the top cell.

| cell | what it draws | ports | size s | size m | size l |
|---|---|---|---|---|---|
| ptap_ring | closed ring of p-tap, local interconnect and metal 1 | vss | 4 by 3 um | 8 by 6 um | 16 by 10 um |
| nwell_ring | closed ring of n-tap, local interconnect and metal 1 in an n-well | vdd | 4 by 3 um | 8 by 6 um | 16 by 10 um |
| tgate | nfet in a p-tap ring beside a pfet in an n-well ring, in parallel | a, b, en, en_b, vdd, vss | 1 by 2 um and 2 by 2 um | 3 by 4 um and 10 by 2 um | 6 by 4 um and 19 by 2 um |
| diffpair | ABBA common-centroid nfet pair with a shared source and dummies, in a p-tap ring, and in size xl the OTA's input pair of 24 fingers a side in three rows, ABBA, BAAB and ABBA | da, db, ga, gb, s, vss | 2 fingers a side | 4 fingers a side | 8 fingers a side, ABBA over BAAB |
| mirror | interdigitated nfet mirror with dummies, in a p-tap ring | in, out, vss | 1:1 | 1:4 | 1:8 |
| mirror_p | interdigitated pfet mirror with dummies, in an n-well ring | in, out, vdd | 1:1 | 1:4 | 1:8 |
| cap_array | common-centroid array of MiM units in two groups, inside a ring of dummy units and a p-tap ring | ta, ba, tb, bb, vss | 2 by 2 units, 2 and 2 | 4 by 4 units, 4 and 8 | 6 by 6 units, 8 and 16 |

The tgate sizes s, m and l give the fingers and the finger width of the nfet, then of the pfet, all at L = 0.15 um. tgate_long holds 5 by 4 um and 37 by 2 um, all at L = 0.19 um. The ring sizes are the outer outlines. A ring band is 0.34 um of tap with 0.29 um of local interconnect and metal 1 on it, joined by licon and mcon cuts at most 2 um apart, so signals leave a ring on metal 2. In a tgate, a and b run across both devices on metal 2, en leaves to the left and en_b to the right on metal 2, and vdd and vss are the metal 1 of the two rings.

The ports of a tgate are these.

| port | use |
|---|---|
| a, b | the two terminals of the switch, on metal 2 across the cell |
| en | gate of the nfet, high to close the switch |
| en_b | gate of the pfet, the complement of en |
| vdd | n-tap ring and n-well, the body of the pfet |
| vss | p-tap ring, the body of the nfet |

Every diffpair finger is 5 um wide and 2 um long, so diffpair_m holds 20/2 um a side, the four times the gate area that the OTA's noise needs. The pair is drawn as two-finger units around their drains, except diffpair_s, whose single fingers put da at both ends of the row and db in the middle. diffpair_xl is the OTA's input pair. It holds 24 fingers a side, 120/2 um, as four-finger units in three rows, ABBA, BAAB and ABBA. The nfet mirror units are two fingers of 2/1 um, the pfet mirror units two fingers of 5/2 um, and the reference sits in the middle of the row, as in ROOR, OOROO and OOOOROOOO. Cells of the pfet mirror are named mirror_p_s, mirror_p_m and mirror_p_l.

A matched row has one dummy finger at each end. A dummy's gate goes through a poly contact below the row and local interconnect to the ring, so it is held off on the ring's rail. The fingers of the first device join a poly bar above the row, those of the second a bar below it, and each bar is reached on metal 2 at a free column. Sources run down to a metal 1 bar and drains up to one metal 2 line each, and every metal 2 line crosses the whole cell, so you reach the ports at either edge. In a mirror the gate bar meets the reference drains through mcon, and the source bar is joined to the ring along its length, so the rail reaches every source with the same drop. In diffpair_l and diffpair_xl the rows are joined by metal 3 straps at the sides, ga and da on the left and gb and db on the right, and the source bars by a metal 1 strap on the left.

| port | cell | use |
|---|---|---|
| da, db | diffpair | drains of the devices A and B |
| ga, gb | diffpair | gates of A and B |
| s | diffpair | the shared source, to the tail |
| ta, tb | cap_array | top plates of the groups A and B |
| ba, bb | cap_array | bottom plates of A and B |
| in | mirror, mirror_p | the diode, gate and drain of the reference |
| out | mirror, mirror_p | drain of the output device |
| vss, vdd | all | the ring's rail, the body of every device, the source of a mirror and both plates of every dummy capacitor |

A cap_array unit is a 7.75 by 7.75 um sky130_fd_pr__cap_mim_m3_1, 124.8 fF at tt by the kit's model. Units repeat every 9.25 um across and every 9.55 um up. The gap across keeps the 1.2 um between bottom plates of capm.2b, and the gap up also holds a 0.45 um strip of bottom plate below each top plate for its vias. The groups lie symmetric about the middle of the array in both axes, so their centroids coincide. In cap_array_m the four A units fill the middle, the eight B units surround them, and the four corners inside the ring are dummies. That holds Cs and Cf of the accumulator at 0.5 pF and 1.0 pF. cap_array_l holds 1.0 pF and 2.0 pF, the larger choice of Cs and Cf, in the same way with twelve inner dummies, and cap_array_s holds two matched units a side on the diagonals.

| cell | units inside the ring | units of A and B | unit | pitch across and up | area |
|---|---|---|---|---|---|
| cap_array_s | 2 by 2 | 2 and 2 | 7.75 by 7.75 um | 9.25 um and 9.55 um | 1685.3 um2 |
| cap_array_m | 4 by 4 | 4 and 8 | 7.75 by 7.75 um | 9.25 um and 9.55 um | 3586.3 um2 |
| cap_array_l | 6 by 6 | 8 and 16 | 7.75 by 7.75 um | 9.25 um and 9.55 um | 6194.0 um2 |

The areas come from `signoff run signoff/primitives.toml`, and include the buses and the p-tap ring.

Every unit of a group is wired alike. Its top plate is contacted by a column of via 3 cuts and reached by a metal 4 line that runs up its column of units to a metal 3 bus above the array. Its bottom plate drops through a via 2 to a metal 2 line that runs down to a metal 3 bus below the array. Each dummy ties its top plate to its bottom plate with a via 3 in the strip, and its metal 2 line runs down to the p-tap ring, which is vss. The netlist names each unit's top plate first, and lists the dummies as capacitors with both plates on vss.

The areas below are the extents of the drawn layers, implants included, as `signoff run signoff/primitives.toml` reports them.

| cell | size s | size m | size l |
|---|---|---|---|
| ptap_ring | 13.8 um2 | 51.6 um2 | 166.6 um2 |
| nwell_ring | 14.6 um2 | 53.2 um2 | 169.5 um2 |
| tgate | 35.2 um2 | 82.0 um2 | 122.4 um2 |
| diffpair | 151.8 um2 | 240.2 um2 | 514.1 um2 |
| mirror | 82.6 um2 | 96.9 um2 | 154.2 um2 |
| mirror_p | 216.4 um2 | 256.0 um2 | 414.4 um2 |
| cap_array | 1685.3 um2 | 3586.3 um2 | 6194.0 um2 |

diffpair_xl covers 1232.8 um2 and tgate_long 191.9 um2, as `signoff run signoff/primitives.toml --only drc,lvs,pex` reports them.

The large switch is sized at ss_cold, where a switch passing about 0.94 V is weakest. There one nfet finger conducts 0.94 uS per um of width at 2 um and 1.13 uS per um at 4 um, while a pfet finger conducts 1.09 uS per um at 2 um and 0.86 uS per um at 4 um. Hence tgate_l pairs 4 um nfet fingers with 2 um pfet fingers. `make study-switch` prints these figures for widths of 2 to 5 um.

The long switch is sized in studies/reset_switch for the reset of the accumulator, where it stays open across Cf with the virtual ground at 0.9 V on a and the output at 0.3 V to 1.5 V on b. Its decks model each candidate on the kit's devices, one instance of m fingers a device, with the junction areas and perimeters of the drawn rows, and set gmin to 1e-18 S, since ngspice's default of 1 pS across every junction passes about 1 pA for each finger on a. `make study-reset-switch` prints the largest on-resistance of each candidate over 0.3 V to 1.5 V at ss_cold, and at ff_hot and ss_hot the current that the open switch drives into a, with b at 1.5 V and at 0.3 V, and the shares of its nfet and pfet with b at 1.5 V. A candidate is named by its nfet fingers and finger width in um, its pfet fingers and finger width, and its length in nm.

| candidate | ss_cold, largest on-resistance | ff_hot, b at 1.5 V | ff_hot, b at 0.3 V | ff_hot, nfet and pfet shares at 1.5 V | ss_hot, b at 1.5 V | ss_hot, b at 0.3 V |
|---|---|---|---|---|---|---|
| n6x4_p19x2_l150, as tgate_l | 14.5 kOhm at 0.94 V | +37.1 pA | -90.0 pA | -148.6 and +185.8 pA | +35.0 pA | -88.3 pA |
| n6x4_p19x2_l500 | 191.5 kOhm at 1.02 V | -88.1 pA | -88.2 pA | -148.6 and +60.6 pA | -88.1 pA | -88.1 pA |
| n29x4_p93x2_l500 | 39.3 kOhm at 1.02 V | -214.0 pA | -214.6 pA | -445.6 and +231.6 pA | -214.0 pA | -214.3 pA |
| n3x4_p23x2_l150 | 16.7 kOhm at 0.93 V | +147.1 pA | -5.4 pA | -74.3 and +221.4 pA | +144.5 pA | -4.6 pA |
| n3x4_p23x2_l170 | 30.7 kOhm at 0.93 V | -0.5 pA | -4.8 pA | -74.3 and +73.8 pA | +8.8 pA | -4.5 pA |
| n3x4_p25x2_l190 | 45.7 kOhm at 0.94 V | +0.4 pA | +0.0 pA | -74.3 and +74.7 pA | +2.9 pA | +0.1 pA |
| n3x4_p31x2_l190 | 40.0 kOhm at 0.93 V | +14.3 pA | +13.9 pA | -74.3 and +88.6 pA | +17.4 pA | +13.9 pA |
| n5x4_p33x2_l190 | 31.8 kOhm at 0.94 V | -9.6 pA | -10.2 pA | -102.9 and +93.3 pA | -6.3 pA | -10.0 pA |
| n5x4_p37x2_l190, as tgate_long | 29.6 kOhm at 0.94 V | -0.3 pA | -0.9 pA | -102.9 and +102.6 pA | +3.3 pA | -0.8 pA |
| n5x4_p37x2_l200 | 35.4 kOhm at 0.94 V | -0.6 pA | -0.9 pA | -102.9 and +102.3 pA | +1.4 pA | -0.8 pA |

The table holds ten of the fourteen candidates that the study prints. At 125 C the junctions on a carry as much current as the channel of a short pfet, and far more than a longer channel: the nfet's n+ diffusion draws current out of a, the pfet's p+ diffusion feeds it, and both grow with the widths whatever the length. At L = 0.15 um the pfet's channel adds about 125 pA at 1.5 V in tgate_l, since its gate at vdd stands only 0.39 V above its source. A length of 0.5 um removes that current, but near 1 V at ss_cold neither device then conducts much, and the switch needs about five times the widths of tgate_l to reach 40 kOhm, where its nfet and pfet shares grow from 148.6 pA and 60.6 pA to 445.6 pA and 231.6 pA. At 0.19 um the channels of tgate_long add 0.6 pA at ff_hot and 4.1 pA at ss_hot, where vdd is lower, as the difference between b at 1.5 V and at 0.3 V. tgate_long takes five nfet fingers, an odd count that gives a one outer diffusion and not two, and 37 pfet fingers, whose junctions on a feed it as much as the nfet's draw from it, and its largest on-resistance of 29.6 kOhm at ss_cold gives 9.2 Ron Cf = 545 ns for Cf = 2 pF, inside the 990 ns that rst is high. With three nfet fingers the pfet balances them at 25 fingers, and the switch then reads 45.7 kOhm. The net current is a difference of two currents of about 100 pA each, so it holds only as well as the kit's junction models.

The kit's models change bin at lengths of 0.18 um, 0.25 um and 0.5 um among others, and their bins disagree where they meet: in the same run at ss_cold and 0.93 V, a pfet finger of 2 um conducts 0.817 uS at L = 0.1795 um and 0.711 uS at 0.18 um, and an nfet finger of 4 um 2.58 uS and 3.06 uS. A length written as 0.18 and one computed from a parameter can also fall in different bins at that edge, so tgate_long takes 0.19 um, inside a bin, and a test holds the study's candidates of the sizes of tgate_l and tgate_long to the on-resistance that those cells read in the same run. The candidates at 0.5 um sit on an edge, where the computed length that the study uses may take a different bin from a written one.

## Building and testing

You need Python 3.11 with the packages in requirements.txt, the sky130A kit under PDK_ROOT, and Magic, Netgen, ngspice and KLayout on PATH. You also need the sign-off command `signoff`, which judges what the project builds. Only a run whose last line is SIGNOFF PASS is signed off.

```
python3 -m pip install -r requirements.txt
make
make test
```

Continuous integration runs `.ci/run`, which installs the system and Python packages it uses, runs `make test`, the loop model, `make rings centroids`, the study runs and both sign-offs, runs the leak study on the cells' extraction of the accumulator sign-off, prints the converter's offset and INL and the resolution, and ends with signoff/pending. It prints the time of each stage as it ends, and the time of each check of the accumulator's sign-off. It must end within 60 minutes on two cores. On a clean clone of commit 3ea463f, `env HOME= taskset -c 0,1 .ci/run` took 27 min 14 s and passed. The tests took 158 s, the primitive library's sign-off 83 s, the accumulator's sign-off 1293 s, of which its benches took 689 s and its planted faults 604 s, and the droop study 61 s. The accumulator's sign-off takes most of the time, since its settle bench and the fault tail_quarter each simulate the whole extraction at five corners. With the settle bench at its earlier 0.5 ns step and the tests run one after another, CI took 50 min 13 s and 57 min 49 s on two commits of the accumulator's layout.

`make` builds every layout, netlist and bench from source into build/, runs the project's ring check on every GDS and its centroid check on every matched cell and on the OTA and the accumulator, runs `signoff run signoff/primitives.toml` and `signoff run signoff/accumulator.toml` whole, and prints the converter's resolution from the measured OTA noise. `make test` runs the tests with pytest, spread by pytest-xdist over one worker for each core the run may use, with the tests that share a module fixture kept on one worker (tests/conftest.py). On two cores `taskset -c 0,1 make test` took 2 min 26 s, against 4 min 57 s for the same commit's tests run serially with `taskset -c 0,1 python3 -m pytest -v tests`. Nothing under build/ is committed.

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

## The ring check

The ring check reads the GDS with the klayout module and imports nothing from the generators. For the top cell of each file it confirms that every tap shape is one closed loop, that local interconnect and metal 1 each close a loop on it around its opening, that the ring carries licon and mcon cuts, and that every diffusion and poly shape lies inside the opening of a ring. Run it as `python3 -m hoist.checks.ring build/gds/*.gds`. It prints a line for each cell and each fault, and ends with `ring check: PASS` or `ring check: FAIL`.

## The centroid check

The centroid check also reads only the GDS. It extracts the nets from the drawn layers and their labels, and sorts the gates, where poly crosses diffusion, into two sides. You name a side as GATE/DRAIN, and a gate belongs to it when its poly is on the net GATE and one of its source and drain pieces is on the net DRAIN. A pair's sides are ga/da and gb/db, and a mirror's are in/in for the reference and in/out for the output, so the dummies, whose gates sit on the rail, belong to neither. The check passes when the gate-area centroids of the two sides coincide exactly and the ratio of their gate areas equals the given ratio within a part in a million.

```
python3 -m hoist.checks.centroid build/gds/mirror_m.gds in/in in/out --ratio 1:4
```

For a capacitor array you add `--kind mim` and name a side as TOP/BOTTOM. A unit then belongs to a side when its capm shape is on the net TOP and lies over metal 3 of the net BOTTOM, and the check compares the centroids and areas of the capm shapes. A via 3 over capm joins the top plate to metal 4 and never the metal 3 below it.

```
python3 -m hoist.checks.centroid build/gds/cap_array_m.gds ta/ba tb/bb --kind mim --ratio 1:2
```

It prints the gates or units, area and centroid of each side, their distance and the area ratio, and ends with `centroid check: PASS` or `centroid check: FAIL`. Every drawn cell passes with its centroids 0.0 nm apart in `make centroids`. Every coordinate lies on the database grid, so the check compares the centroids as exact fractions and allows no distance at all. A shift of one finger moves its side's centroid by the shift over the side's finger count, and the check still fails a test row laid out like mirror_l when one of its 16 output fingers moves by one 5 nm grid step, which moves the output centroid by 5/16 nm. The progress line rounds the distance to 0.1 nm, and the failure message gives it to 0.001 nm.

## Sign-off

signoff/primitives.toml lists every built cell, the switch, leakage, mirror, pair and caps benches and the planted faults. A switch bench sweeps the input from 0.3 V to 1.5 V in 10 mV steps with 10 mV across the switch, drives both gates from vdd of the corner, and prints the largest on-resistance as `ron_max_ohm` and the input level where it occurs as `vin_worst_v`. The bench `tgate` measures tgate_l, whose limit is 20 kOhm at every corner, on the extracted netlist with wire resistance. The benches `tgate_m`, `tgate_s` and `tgate_long` measure the other switches, which carry no row.

| corner | tgate_l | tgate_m | tgate_s | tgate_long |
|---|---|---|---|---|
| tt | 533 ohm at 1.00 V | 1014 ohm at 1.00 V | 5.52 kOhm at 0.98 V | 894 ohm at 0.96 V |
| ss_cold | 14565 ohm at 0.94 V | 28.2 kOhm at 0.94 V | 162 kOhm at 0.93 V | 29.6 kOhm at 0.94 V |
| ss_hot | 479 ohm at 0.93 V | 908 ohm at 0.93 V | 4.88 kOhm at 0.90 V | 585 ohm at 0.88 V |
| ff_cold | 439 ohm at 1.08 V | 833 ohm at 1.08 V | 4.61 kOhm at 1.06 V | 991 ohm at 1.03 V |
| ff_hot | 191 ohm at 1.18 V | 348 ohm at 1.17 V | 1.72 kOhm at 1.14 V | 188 ohm at 1.03 V |

The tgate_l column comes from `signoff run signoff/primitives.toml` and from `signoff sim signoff/primitives.toml tgate`, and the others from `signoff sim signoff/primitives.toml tgate_m`, `tgate_s` and `tgate_long`, all on the RC extraction. tgate_l meets its row with its worst case, 14.6 kOhm, at ss_cold.

The leakage bench holds a switch open, with en at 0 and en_b at vdd of the corner, puts a at 0.9 V and b at 1.5 V and then at 0.3 V, and prints the current that the switch drives into a in pA as `leak_high_pa` and `leak_low_pa`, positive when it feeds a, and the larger magnitude as `leak_max_pa`. It sets gmin to 1e-18 S, for the reason given above for the study. The bench `leak` measures tgate_long and `leak_l` tgate_l, both on the RC extraction. The project's own stretch row tgate_long_leak holds the `leak_max_pa` of tgate_long to 20 pA at every corner and gates nothing. tgate_l, at 89.95 pA at ff_hot, would miss it. In `signoff run signoff/primitives.toml` the row is met, at most 3.34 pA at ss_hot.

| corner | tgate_long, b at 1.5 V | tgate_long, b at 0.3 V | tgate_l, b at 1.5 V | tgate_l, b at 0.3 V |
|---|---|---|---|---|
| tt | -0.0002 pA | -0.0002 pA | +0.0015 pA | -0.0085 pA |
| ss_cold | +0.0013 pA | +0.0013 pA | +0.0001 pA | +0.0001 pA |
| ss_hot | +3.34 pA | -0.78 pA | +35.03 pA | -88.26 pA |
| ff_cold | +0.0072 pA | +0.0072 pA | +0.0041 pA | +0.0042 pA |
| ff_hot | -0.31 pA | -0.91 pA | +37.14 pA | -89.95 pA |

These come from `signoff sim signoff/primitives.toml leak leak_l`. On the extraction they lie within 0.01 pA of the study's figures for the candidates of the same sizes, which come from the junction areas of the drawn rows alone.

Near mid-scale at ss_cold the nfet of the switch is close to threshold, so its resistance also depends on mismatch. The stretch row tgate_ron_mismatch runs the same bench at ss_cold over 40 fixed mismatch seeds. In `signoff run signoff/primitives.toml` its 40 values lay between 13273 and 16220 ohm, all inside 20 kOhm. This row is the project's own and gates nothing.

The bench `mirror` feeds 5 uA into the diode of mirror_m and holds its output at the diode's voltage with an ideal follower, so both drains sit at the same level. It prints the output current as `iout_ua`, the diode voltage as `vgs_v`, and the error of the 1:4 ratio as `ratio_err_pct`. The row mirror_ratio allows 1 % at every corner on the RC extraction.

| corner | ratio_err_pct | iout_ua | vgs_v |
|---|---|---|---|
| tt | 0.049 % | 20.010 uA | 0.672 V |
| ss_cold | 0.057 % | 20.011 uA | 0.729 V |
| ss_hot | 0.041 % | 20.008 uA | 0.646 V |
| ff_cold | 0.058 % | 20.012 uA | 0.691 V |
| ff_hot | 0.042 % | 20.008 uA | 0.607 V |

The ratio errors come from `signoff run signoff/primitives.toml`, and the currents and voltages from `signoff sim` of the bench at each corner, both on the extraction. With `signoff sim signoff/primitives.toml mirror --corner tt --schematic` the error is below 1e-9 %, so the 0.05 % comes with the extraction.

The bench `pair` loads diffpair_m with mirror_p_s, the pfet mirror of 20/2 um a side, and feeds its tail with an ideal 10 uA. With gb at 0.9 V it sweeps ga from 20 mV below gb to 20 mV above it in 0.05 mV steps and prints as `vos_mv` the input, ga minus gb, at which both drains sit at the same voltage. Over the 40 fixed seeds of `signoff run signoff/primitives.toml` at tt the offsets lay between -2.34 mV and +1.56 mV, with a mean of -0.09 mV and a sigma of 0.99 mV. Three sigma about the mean reaches -3.07 mV, just outside the 3 mV of the stretch row pair_offset. That row gates nothing, and the miss stays listed as hoist:miss:pair_offset.

The bench `caps` holds every plate of cap_array_m at half the corner's supply. In one copy of the array it drives the bottom plate of A with 1 V of AC at 1 MHz and reads the current into the top plate of A, and in a second copy it does the same for B. All other pins sit at AC ground, so wiring from a plate to ground or to the other group adds nothing, and only wiring across the group itself counts. It prints each group's capacitance as `ca_ff` and `cb_ff`, their ratio, and as `ratio_err_pct` the error of that ratio against the drawn 8 to 4 units. The row cap_ratio allows 0.5 % at every corner on the RC extraction.

| corner | ratio_err_pct | ca_ff | cb_ff |
|---|---|---|---|
| tt | 0.028 % | 503.5 fF | 1007.3 fF |
| ss_cold | 0.025 % | 574.4 fF | 1149.0 fF |
| ss_hot | 0.025 % | 574.4 fF | 1149.0 fF |
| ff_cold | 0.033 % | 438.0 fF | 876.2 fF |
| ff_hot | 0.033 % | 438.0 fF | 876.2 fF |

The ratio errors come from `signoff run signoff/primitives.toml`, and the capacitances from `signoff sim signoff/primitives.toml caps` at each corner, both on the extraction. The ss corners take the kit's high MiM values and the ff corners its low ones. On the schematic at tt, with `--schematic`, group A reads 499.28 fF and the error 0 %. The kit's model widens each side of a unit by 0.15 um at tt and gives 2 fF per um2 of the widened area, so a 7.75 um unit holds 120.1 fF of area, 4.65 fF of perimeter and 0.05 fF at the corners, 124.82 fF in all, and four units make 499.28 fF. A test compares the bench with this figure. At tt the extraction adds 1.05 fF of wiring across each unit of A and 1.09 fF across each unit of B, so the ratio moves by 0.03 %.

| planted fault | what the patch does | what must fail |
|---|---|---|
| ring_open | removes the right-hand segment of every guard ring | the ring check |
| well_cut | cuts the n-well to p-tap spacing in every tgate to 0.05 um | drc |

## The OTA

The cell ota is the two-stage Miller OTA of the first accumulator, topology A of the OTA topology study. Its input pair is diffpair_xl and its load mirror_p_s, and a replica-biased nulling nfet sits in series with 16 MiM units of Cc. One nfet diode fed by 5 uA at ibias sets every NMOS current, 15 uA in the tail and 60 uA in the second stage. hoist/blocks/ota.py holds its sizes, draws its layout into build/gds/ota.gds and writes build/spice/ota.spice with the subcircuits of the two library cells before it. The layout places the two library cells as subcells on one vertical axis, draws the other devices as fingers of matched rows in guard rings (hoist/blocks/rows.py), and puts Cc above them as 16 MiM units between two columns of dummy units. Signals run between the blocks on metal 3 trunks.

| port | use |
|---|---|
| vdd, vss | analog rail and ground |
| ibias | 5 uA reference current, sunk by an nfet diode |
| inp, inn | non-inverting and inverting inputs |
| out | output |

signoff/accumulator.toml holds the OTA to the rows of the specification with six benches, ac, swing, loop, offset, psrr and noise, rendered from benches/ like the library's. The OTA, tgate_l, tgate_long, cap_array_l and the accumulator are taken on their Magic RC extraction. The loop and noise benches build the reset, hold and integration networks of the accumulator with the switches and the array. The row noise_4k is the project's own stretch row on the noise of the band of N = 128. The planted fault miller_half halves Cc in the layout and the netlist and must fail the phase_margin row, out_bias_short joins the accumulator's output to its bias line with one metal 2 shape and must fail lvs of the accumulator, and tail_quarter draws the tail device at a quarter of its width and must fail the settling row.

In `signoff run signoff/accumulator.toml` the OTA is clean in both DRC decks, matches its netlist in LVS, and meets dc_gain, phase_margin and swing_gain on its extraction at all five corners. Its least gain is 78.3 dB, its least phase margin 59.01 deg at ff_cold and its least gain from 0.3 V to 1.5 V 67.05 dB at ss_hot. The stretch rows offset, noise and noise_4k are met, and psrr misses 40 dB by 15 to 21 dB at 1 MHz. All three planted faults are caught. The cell covers 7022.5 um2. The resolution report of that run gives 14.04 bits at N = 128 and 13.32 bits at N = 64 at ff_hot. `make ota-schematic` runs the same benches with the OTA on its schematic, for comparison. The guide OTA in doc/ gives the circuit, the operating point with its hand figures, the floorplan, every bench figure on the schematic and the extraction at each corner, and the sizing steps.

Each ring side carries its contacts at most 2 um apart. With continuous contact strips, a sign-off run during the layout work, which is not kept, extracted 18430 resistors in the OTA against the 6571 of `signoff run signoff/accumulator.toml`, and its benches ran far slower. The benches other than noise solve with KLU, which ngspice does not offer for a noise analysis.

## The accumulator

The cell accumulator is the first accumulator, a switched-capacitor integrator with bottom-plate sampling around the OTA. Cs is the 8-unit group of cap_array_l and Cf its 16-unit group, so a1 = 0.5, and four tgate_l switch the plates while tgate_long resets Cf on rst. hoist/blocks/accumulator.py writes build/spice/accumulator.spice through hoist/templates/accumulator.spice.j2, and draws the cell whole into build/gds/accumulator.gds. The layout places the library's ota, cap_array_l, four tgate_l and tgate_long as subcells, each in its own guard ring, with the array left of the OTA and mirrored so that its virtual-ground bus meets the OTA's inverting input over a 3.6 um link. The switches sit in two rows under the array, and every phase line drops from its switch to a pin on the bottom edge, away from the virtual ground. Routing runs on metal 2 and metal 3.

signoff/accumulator.toml holds its rows settling and supply_current with the settle bench, benches/settle.sp.j2, whose schedule hoist/settle.py writes. The bench resets the accumulator, runs two cycles with vin = vdac and seven integration steps on the 1 MHz phases, holds each measured phase for 1 us and fits a line to its last 0.4 us. It prints the worst settling time into a 60 uV band about that line, the supply current, the droop of the held output at 0.3 V, 0.9 V and 1.5 V, the gain error, the injection of one cycle and the shift at the release of rst.

In `signoff run signoff/accumulator.toml` the accumulator is clean in both DRC decks, matches its netlist in LVS with its 310 devices and 17 ports, and meets settling, supply_current and area on its Magic RC extraction at all five corners. The settling reads at worst 317.4 ns at ff_hot against 400 ns, the supply current at most 98.49 uA against 200 uA, and the area 16799 um2 against 30000 um2, near the plan's expected 16000 um2. The last line of that run read SIGNOFF PASS. The planted fault out_bias_short now joins the accumulator's output to its ibias line with one metal 2 shape in the accumulator's generator and is caught by lvs of the accumulator. `make settle-schematic` runs the settle bench on the schematic for comparison, and `make study-accumulator-settle` with only the cells on their extraction. `make study-droop` prints the current into the virtual ground from each element of the accumulator, and `make converter` and `make converter-schematic` turn the measured droop, injection, reset shift and gain into the converter's offset and INL at N = 128. The INL stays within half an LSB of 14 bits at every corner on both views, at most 0.161 LSB on the extraction in that run. The settle bench runs at a 1 ns maximum step, which holds every settle figure of the 0.5 ns step on the extraction within 2 ns of settling, 0.5 uV/us of droop and 2 % of injection at all five corners (`make study-settle-step`), and the noise bench sweeps 25 points a decade (`make study-noise-cost`). The guide Accumulator in doc/ gives the circuit, the phases, the floorplan, the bench and every figure at each corner.

## Loop model

The package hoist.loop models the converters of "Digital Assisted High-Order Multi-Bit Analog to Digital Ramp Converters" in numpy, each rebuilt from the paper's equations and description. Run it with `python -m hoist.loop` or `make loop`. It prints the resolution from equations (3), (5) and (6) with the kT/C noise of Cs, the roots and stability flag of each loop, the range of DC inputs each loop converts, and the largest swing of every accumulator against the first-order loop and against the paper's figures.

In that run the target converter, the second-order loop with two 3-bit flashes, converts inputs from 0.482 V to 1.395 V, 76 % of the DAC span. Over that range its first accumulator swings 0.286 V about 0.9 V with a1 = 0.5, so it stays inside the OTA's output range of 0.3 V to 1.5 V. The guide Loop model of the ramp converters in doc/ tells you how each scheme was rebuilt and gives every table.

## Design review

The Design review table in doc/ follows every finding of the design review to its fix and to the test or run that covers it, and names the pending row of each test not written yet. Two cases of a second review were run on a stand-in Miller OTA in studies/review, and both held. The OTA topology study in studies/ota_topology then sized two candidates for the OTA, plain Miller compensation (A) and Cc returned to the source of an NMOS cascode (C), and measured both in the integration stage with the library's switches and capacitor arrays. Its guide, OTA topology study in doc/, gives every figure side by side and takes A with Cs of 1.0 pF, the only candidate whose converter noise at N = 128 stays inside 14 bits at 125 C. The OTA is designed from A, and its supply rejection stays in signoff/pending as a miss. The findings R17 to R20 of the review of the accumulator sections are followed in the same table to the settle bench and its tests, or to their pending rows.

## Open items

signoff/pending lists every row, cell, view and fault that is not signed off yet, and CI prints it at the end of each run. A bare ring cell holds no device, and the sign-off command's LVS refuses a schematic without one. Those six LVS items therefore stay open with a reason that starts with 'tool:'. The ring check and the LVS of the four tgates, whose rings come from the same drawing code, stand in for them.
