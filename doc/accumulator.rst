Accumulator
===========

The first accumulator is a switched-capacitor integrator with bottom-plate sampling around the OTA. Cs samples vin on its bottom plate in phi1 while its top plate sits at vcm, and in phi2 its top plate joins the virtual ground and its bottom plate moves to vdac, so that a1 (vin - vdac) moves onto Cf. rst shorts Cf at the start of a conversion and sets the output to vcm. Cs is the 8-unit group of cap_array_l and Cf its 16-unit group, so a1 = Cs / Cf = 0.5.

The cell accumulator is written by ``python -m hoist.build`` from hoist/blocks/accumulator.py through hoist/templates/accumulator.spice.j2 into build/spice/accumulator.spice. It holds only library cells, one ota, one cap_array_l, four tgate_l and one tgate_long. It has no layout yet, so its rows are held on its schematic. The reset switch is tgate_long, the library's low-leakage switch (see Leakage into the virtual ground).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - pin
     - direction
     - use
   * - vdd, vss
     - supply
     - analog rail and ground
   * - ibias
     - input
     - 5 uA reference current, sunk by the OTA's nfet diode
   * - vin
     - analog
     - sampled input
   * - vdac
     - analog
     - DAC level for this cycle
   * - vcm
     - analog
     - 0.9 V reference, the level of the virtual ground
   * - out
     - analog
     - accumulator output
   * - phi1, phi1_b, phi2, phi2_b
     - digital
     - non-overlapping phases and their complements
   * - phi1d, phi1d_b, phi2d, phi2d_b
     - digital
     - delayed phases for bottom-plate switching
   * - rst, rst_b
     - digital
     - conversion reset across Cf

Circuit
-------

The subcircuit names the virtual ground sum, the top plate of Cs top and its bottom plate bottom.

.. list-table::
   :header-rows: 1
   :widths: 16 18 30 36

   * - instance
     - cell
     - terminals
     - use
   * - xota
     - ota
     - inp on vcm, inn on sum, out on out
     - the amplifier
   * - xcaps
     - cap_array_l
     - ta on top, ba on bottom, tb on sum, bb on out
     - Cs of 1.0 pF (group A) and Cf of 2.0 pF (group B)
   * - xtop_vcm
     - tgate_l
     - a on vcm, b on top, closed on phi1
     - holds the top plate while Cs samples
   * - xtop_sum
     - tgate_l
     - a on top, b on sum, closed on phi2
     - joins Cs to the virtual ground
   * - xbottom_vin
     - tgate_l
     - bottom to vin on phi1d
     - samples the input
   * - xbottom_vdac
     - tgate_l
     - bottom to vdac on phi2d
     - applies the DAC level
   * - xreset
     - tgate_long
     - a on sum, b on out, closed on rst
     - shorts Cf at the start of a conversion

tgate_l is 6 nfet fingers of 4 um and 19 pfet fingers of 2 um at L = 0.15 um, sized at ss_cold for the signals near mid-scale. tgate_long is 5 nfet fingers of 4 um and 37 pfet fingers of 2 um at L = 0.19 um. Its largest on-resistance, 29.6 kOhm at ss_cold, clears Cf in 9.2 Ron Cf = 545 ns, inside the 990 ns that rst is high. The terminal a of tgate_l holds four of the seven nfet diffusions, both outer ones among them, and b three, so a leaks more when hot. Both top-plate switches therefore face the virtual ground with b.

Phases
------

The phases and their complements come from the modulator's clock generator, which is not part of this cell. A clock period is 1 us.

.. list-table::
   :header-rows: 1

   * - phase
     - high from
     - high to
   * - phi1
     - 0 ns
     - 480 ns
   * - phi1d
     - 0 ns
     - 485 ns
   * - phi2
     - 500 ns
     - 980 ns
   * - phi2d
     - 500 ns
     - 985 ns

The top-plate switches open first, so the charge of the top-plate switch does not depend on the signal.

The settle bench
----------------

``python -m hoist.build`` renders benches/settle.sp.j2 with the schedule of hoist/settle.py into build/benches/settle.sp. The bench feeds 5 uA into ibias from vdd, holds vcm at 0.9 V and loads the output with 1 pF. Every phase is a pulse from 0 V to vdd of the corner with 1 ns edges, and the bench prints nothing unless every phase swings from rail to rail. rst is high from 0 ns to 990 ns. vdac moves 10 ns into the cycle that uses it, while phi2d is low, and vin moves 510 ns into the cycle before, while the bottom plate is on vdac.

The sequence has ten cycles. After the reset, two cycles with vin = vdac = 0.9 V give the injection, and seven held steps follow. Each held step stretches phi2 and phi2d to 1 us, so its cycle lasts 1.52 us, and the simulation runs for 13.63 us.

.. list-table::
   :header-rows: 1

   * - step
     - vin
     - vdac
     - vin - vdac
     - output from
     - output to
   * - 1
     - 0.3 V
     - 1.5 V
     - -1.2 V
     - 0.9 V
     - 0.3 V
   * - 2
     - 1.5 V
     - 0.3 V
     - +1.2 V
     - 0.3 V
     - 0.9 V
   * - 3
     - 1.5 V
     - 0.3 V
     - +1.2 V
     - 0.9 V
     - 1.5 V
   * - 4
     - 0.3 V
     - 1.5 V
     - -1.2 V
     - 1.5 V
     - 0.9 V
   * - 5
     - 0.3 V
     - 1.5 V
     - -1.2 V
     - 0.9 V
     - 0.3 V
   * - 6
     - 1.0 V
     - 0.9 V
     - +0.1 V
     - 0.3 V
     - 0.35 V
   * - 7
     - 0.9 V
     - 1.0 V
     - -0.1 V
     - 0.35 V
     - 0.3 V

For each held step the bench fits a line by least squares to the output over the last 0.4 us of the held phase. The settling time runs from the rising edge of phi2 to the last time the output leaves a band of 60 uV about that line. The bench prints these figures.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - figure
     - what it is
   * - settle_ns
     - the worst settling time over the seven steps
   * - settle_step
     - the step that gives settle_ns
   * - idd_ua
     - the mean current into vdd, which feeds ibias too, over the first cycle with vin = vdac
   * - droop_low_uv_us, droop_mid_uv_us, droop_high_uv_us
     - the mean slope of the fitted lines of the steps that end at 0.3 V (1, 5 and 7), 0.9 V (2 and 4) and 1.5 V (3), signed
   * - held_low_v, held_mid_v, held_high_v
     - the mean output of those steps at the end of their held phases
   * - a1_err_pct
     - the gain error from the difference of the output moves of step 3 and step 1, each from the start of phi2 to the end of its fitted line, which cancels a constant injection
   * - inject_uv
     - the output shift over the first cycle with vin = vdac, read 479 ns into it and into the next
   * - reset_shift_uv
     - the output shift from 989 ns, before rst opens, to 479 ns into the next cycle

The bench states its transient tolerances, reltol = 1e-4, vntol = 1 uV, abstol = 1 pA, chgtol = 1 fC, the trapezoidal method and a fixed 0.5 ns step, and prints the transient's run time. A 60 uV band on a 0.9 V node needs reltol below its default of 1e-3. The bench also sets gmin to 1e-15 S. The default of 1 pS, which ngspice puts across every junction, drives about 12 pA from each switch terminal on the virtual ground at tt and reads as droop (see Leakage into the virtual ground).

The injection reads keep vin at 0.9 V through both reads. cap_array_l couples the bottom plate of Cs to the virtual ground through its wiring (see Gain error), so a change of vin before the second read would add its coupled charge to the injection. In runs of an earlier schedule that read the second point after phi1 had put 0.3 V on the bottom plate, which are not kept, the extraction of cap_array_l alone raised inject_uv by 3187 uV at tt, against 10.71 fF times 0.6 V over 2.0 pF, 3213 uV, by hand.

The bench's own tests run it on stand-ins of known figures (tests/test_settle_bench.py). A one-pole transconductor settles within 1.0 to 1.25 times its hand figure. A known leakage current into the virtual ground returns its slope within 2 % in both signs with settle_ns unchanged. Stand-ins settle just inside and just past 400 ns, and the slowest step is found whether it comes first or last. A constant injection cancels in a1_err_pct, a 10 fF coupling from the bottom plate to the virtual ground raises a1 by Cp / Cs without changing inject_uv, and a finite gain gives its 1/(A beta). A missing accumulator, a missing phase source or a phase at a fixed level prints no figure. tests/test_settle_schedule.py holds the schedule to the phase table and refuses a garbled sequence.

Results on the schematic
------------------------

Every figure of this table comes from ``signoff run signoff/accumulator.toml``, whose last line read SIGNOFF OPEN, open only on the accumulator's pending rows. The row settling holds settle_ns to at most 400 ns and supply_current holds idd_ua to at most 200 uA. Both are met on the schematic at all five corners. The netlist that the run writes for this item, netlists/accumulator.schematic.spice among its logs, holds the schematic of every cell inside the accumulator, so the OTA, the switches and cap_array_l are on their schematics here too.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - settle_ns
     - 213.6
     - 259.2
     - 325.6
     - 195.9
     - 255.6
   * - settle_step
     - 5
     - 5
     - 5
     - 2
     - 5
   * - idd_ua
     - 97.80
     - 97.04
     - 97.99
     - 97.70
     - 98.50
   * - droop_low_uv_us
     - -0.41
     - -0.32
     - -0.05
     - +0.90
     - -0.59
   * - droop_mid_uv_us
     - -0.38
     - +0.58
     - +0.91
     - +2.97
     - -0.45
   * - droop_high_uv_us
     - -0.41
     - -0.46
     - -2.23
     - -0.44
     - -0.73
   * - held_low_v
     - 0.2994
     - 0.3021
     - 0.3002
     - 0.2977
     - 0.2992
   * - held_mid_v
     - 0.8987
     - 0.9015
     - 0.8993
     - 0.8972
     - 0.8981
   * - held_high_v
     - 1.4986
     - 1.5014
     - 1.4992
     - 1.4971
     - 1.4981
   * - a1_err_pct
     - -0.0198
     - -0.0209
     - -0.0222
     - -0.0263
     - -0.0161
   * - inject_uv
     - 410.9
     - 329.0
     - 557.8
     - 285.1
     - 706.9
   * - reset_shift_uv
     - -2118.4
     - +610.0
     - -4012.0
     - -1078.9
     - -5411.3
   * - run time (s)
     - 33.2
     - 37.0
     - 34.4
     - 36.7
     - 34.2

The slowest step takes 325.6 ns at ss_hot, 19 % inside the row. The run time is the transient analysis time that ngspice reports for 13.63 us. The droop of the schematic lies between -2.2 and +3.0 uV/us with no order over the levels or the corners. The schematic holds no junction leakage (hoist:miss:schematic_junctions), so these figures are the bench's own scatter, a few uV/us over a line fitted to 0.4 us.

The same run measured the loop bench's reset network with tgate_long as the reset switch, on the OTA's extraction. Its least margin is 59.01 deg at ff_cold, against the 55 deg of phase_margin, and 64.49 deg to 75.76 deg at the other corners.

Results with the cells on their extraction
------------------------------------------

``make study-accumulator-settle`` runs the same bench with the accumulator on its schematic and the OTA, tgate_l, tgate_long and cap_array_l on the Magic RC extraction of the last accumulator sign-off. The study fails if settle_ns exceeds 400 ns or idd_ua exceeds 200 uA at any corner. Every figure of this table comes from one run of it on the extraction of the run above.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - settle_ns
     - 282.5
     - 261.4
     - 305.1
     - 238.4
     - 307.8
   * - settle_step
     - 1
     - 3
     - 5
     - 1
     - 1
   * - idd_ua
     - 97.90
     - 97.15
     - 98.07
     - 97.81
     - 98.58
   * - droop_low_uv_us
     - -0.02
     - -0.22
     - +60.25
     - -0.40
     - +78.24
   * - droop_mid_uv_us
     - -0.06
     - -0.02
     - +59.75
     - -0.04
     - +78.50
   * - droop_high_uv_us
     - -0.04
     - -0.03
     - +57.75
     - -0.05
     - +77.73
   * - held_low_v
     - 0.3045
     - 0.3064
     - 0.3052
     - 0.3032
     - 0.3056
   * - held_mid_v
     - 0.8980
     - 0.9007
     - 0.8991
     - 0.8960
     - 0.8977
   * - held_high_v
     - 1.4931
     - 1.4963
     - 1.4947
     - 1.4903
     - 1.4920
   * - a1_err_pct
     - -0.2645
     - -0.2381
     - -0.2334
     - -0.3028
     - -0.2866
   * - inject_uv
     - 484.1
     - 390.8
     - 663.9
     - 361.1
     - 825.3
   * - reset_shift_uv
     - -3144.4
     - -492.3
     - -4919.6
     - -2772.2
     - -6580.5
   * - run time (s)
     - 194.3
     - 190.9
     - 177.5
     - 207.5
     - 203.8

The slowest step takes 307.8 ns at ff_hot, 23 % inside the row. The extraction costs 13.0 to 15.2 s of transient time a simulated microsecond, against the 20.7 s of CPU a simulated microsecond of the design review's finding R18. At the hot corners the output drifts upward by 58 to 60 uV/us at ss_hot and 78 uV/us at ff_hot, the same within 2.5 uV/us at every level. Leakage into the virtual ground tells where that current comes from.

Comparisons with hand figures
-----------------------------

The tests in tests/test_accumulator.py run the settle, ac and loop benches and the OTA's operating-point study at tt on the schematic, and compare three figures with hand figures.

.. list-table::
   :header-rows: 1
   :widths: 16 16 44 24

   * - figure
     - bench
     - hand figure
     - test band
   * - idd_ua
     - 97.80 uA
     - 97.81 uA into vdd at the OTA's operating point, with its 5 uA of ibias
     - 2 %
   * - a1_err_pct
     - -0.0198 %
     - -1/(A beta) = -0.0195 %, with A of 79.75 dB from the ac bench and beta of 0.528 from the MiM units and the OTA's input capacitance of 0.789 pF
     - 0.75 to 1.25 times
   * - settle_ns
     - 213.6 ns
     - 82.9 ns of slew at 7.24 V/us for 0.6 V, plus 9.2 time constants of 23.9 ns from the integration network's crossover in the loop bench, 303.4 ns
     - 0.6 to 1.2 times

The hand figure of settle_ns adds the slew and the linear settling in full, which overlap in the circuit, so the bench reads 70 % of it.

Gain error
----------

On the schematic a1_err_pct is the finite gain's -1/(A beta). With the cells on their extraction it reads 0.21 % to 0.28 % lower. The extracted cap_array_l and tgate_long of the sign-off run above carry these couplings, each summed over its pieces at tt, which move a1 on the extraction.

.. list-table::
   :header-rows: 1
   :widths: 30 14 36 20

   * - coupling
     - value
     - where it acts in phi2
     - shift of a1
   * - ba to ta, across Cs
     - 8.49 fF
     - adds to Cs
     - +0.85 %
   * - ba to tb, bottom plate of Cs to the virtual ground
     - 10.71 fF
     - adds to Cs
     - +1.07 %
   * - bb to tb, across Cf
     - 18.42 fF
     - adds to Cf
     - -0.92 %
   * - ta to bb, top plate of Cs to the output
     - 10.60 fF
     - adds to Cf, since the top plate is on the virtual ground
     - -0.53 %
   * - a to b of the reset switch tgate_long
     - 15.18 fF
     - adds to Cf
     - -0.76 %

The array's couplings raise a1 by 0.47 % and the reset switch lowers it by 0.76 %, so the hand figure of the shift is -0.29 %, against -0.24 % at tt between the two tables. The a-to-b wiring of tgate_l is 10.70 fF, and the 4.5 fF more of tgate_long move a1 by -0.22 % by hand. With the cells on their extraction at tt, a1_err_pct read -0.045 % with tgate_l in ``make study-accumulator-settle`` at the commit that added the accumulator, and reads -0.265 % now. The coupling from ba to tb also lets a step of vin reach the virtual ground in phi1, outside the sampling. Over a conversion this charge does not build up, because the bottom plate returns the coupled charge each time it moves back, so the converter sees only the difference of the first and the last level of the bottom plate.

Leakage into the virtual ground
-------------------------------

``make study-droop`` holds the accumulator's two networks at the five corners with every node on a source, the virtual ground at 0.9 V and the output at 0.3 V, 0.9 V and 1.5 V, on the extraction of the last accumulator sign-off. It prints the current into the virtual ground from each element in pA. The integration network is phi2, held as in the settle bench, with the top plate on the virtual ground through xtop_sum. The hold network is phi1, with Cf alone. A tgate_l on a virtual ground of its own, in the reset switch's place, gives the current of the earlier reset switch in the same run. The study first runs each network with ngspice's default gmin, for the total gmin_total, and then with gmin at 1e-15 S for every other figure.

The integration network reads as follows in that run. top_vcm is the current that xtop_vcm drives into the top plate, and top_sum is that of xtop_sum itself, both at 0.9 V, where they do not depend on the output.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - reset_low_pa
     - +0.03
     - +0.03
     - -0.75
     - +0.04
     - -0.87
   * - reset_mid_pa
     - +0.03
     - +0.03
     - -0.68
     - +0.04
     - -0.67
   * - reset_high_pa
     - +0.03
     - +0.03
     - +3.37
     - +0.04
     - -0.28
   * - tgate_l_reset_low_pa
     - +0.00
     - +0.01
     - -88.25
     - +0.02
     - -89.94
   * - tgate_l_reset_mid_pa
     - +0.00
     - +0.01
     - -88.05
     - +0.02
     - -88.04
   * - tgate_l_reset_high_pa
     - +0.01
     - +0.01
     - +35.04
     - +0.02
     - +37.15
   * - top_vcm_mid_pa
     - +0.01
     - +0.01
     - -25.09
     - +0.01
     - -25.08
   * - top_sum_mid_pa
     - +0.01
     - +0.02
     - -113.13
     - +0.02
     - -113.13
   * - total_low_pa
     - +0.05
     - +0.06
     - -138.97
     - +0.07
     - -139.09
   * - total_mid_pa
     - +0.05
     - +0.06
     - -138.90
     - +0.07
     - -138.88
   * - total_high_pa
     - +0.05
     - +0.06
     - -134.86
     - +0.07
     - -138.49
   * - gmin_total_mid_pa
     - +63.88
     - +55.45
     - -83.52
     - +72.36
     - -66.59

The hold network, where only the reset switch and the terminal b of xtop_sum meet the virtual ground, reads as follows.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - reset_mid_pa
     - +0.03
     - +0.03
     - -0.68
     - +0.04
     - -0.67
   * - reset_high_pa
     - +0.03
     - +0.03
     - +3.37
     - +0.04
     - -0.28
   * - top_sum_mid_pa
     - +0.01
     - +0.01
     - -25.09
     - +0.01
     - -25.08
   * - total_low_pa
     - +0.04
     - +0.04
     - -25.84
     - +0.05
     - -25.96
   * - total_mid_pa
     - +0.04
     - +0.04
     - -25.76
     - +0.05
     - -25.75
   * - total_high_pa
     - +0.04
     - +0.04
     - -21.72
     - +0.05
     - -25.36
   * - gmin_total_mid_pa
     - +40.49
     - +35.46
     - +9.66
     - +45.55
     - +19.74

ngspice's default gmin of 1 pS across every junction was the whole droop at tt and at the cold corners. A switch terminal meets one junction of every finger, so each tgate_l terminal at 0.9 V draws 19 pfet junctions from vdd and feeds 6 nfet junctions to vss, 13 pS times 0.9 V or 11.7 pA at tt. The integration network has three tgate_l terminals and the 32 net junctions of tgate_long on the virtual ground, 63.9 pA by hand against 63.9 pA in the study and -32 uV/us on Cf. With gmin lowered the same network draws 0.05 to 0.08 pA at those corners. The test test_default_gmin_gives_the_droop_at_tt checks the hand figure on the schematic, and test_leak_study_matches_the_settle_bench_droop checks the study's current against the settle bench's droop at ff_hot, with tgate_l as the reset switch, at the levels where the bench held its output.

At 125 C the junctions leak for real. An nfet diffusion draws current out of the node, and a pfet diffusion feeds it. The terminal a of tgate_l loses about 88 pA and b 25 pA at both hot corners, which share the kit's junction model. The current that remains on the virtual ground is that of the top-plate switches, -25.1 pA from xtop_vcm through its b and -113 pA from xtop_sum, which has both its terminals there in phi2. Over Cf that is the upward drift of 58 to 78 uV/us in the settle bench on the extraction.

Droop
-----

The reset switch is open for the whole conversion with the output across it, and every leak into the virtual ground is integrated on Cf. With tgate_l the pfet's gate at vdd leaves it only 0.39 V of off drive when the output is at 1.5 V, and its channel fed the virtual ground 125 pA more at 1.5 V than at 0.9 V at ff_hot. Three changes answer it.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - change
     - result at ff_hot
   * - the settle bench's gmin lowered to 1e-15 S
     - the level-free droop of -23 to -31 uV/us at tt and the cold corners, which was gmin's, is gone
   * - tgate_long as the reset switch
     - the reset switch passes -0.87 pA to -0.28 pA over the three levels, against -89.9 pA to +37.2 pA for tgate_l in the same run of ``make study-droop``. On the schematic the droop at 1.5 V falls from -112.8 uV/us with tgate_l, in the sign-off run of the commit that added the accumulator, to -0.73 uV/us, which is within the bench's scatter
   * - xtop_vcm turned to face the top plate with b
     - its current into the virtual ground falls from -88.0 pA, in a run of the study before the turn that is not kept, to -25.1 pA, and the total from -202 pA to -139 pA

On the extraction the droop at ff_hot and 1.5 V does not fall a hundredfold. It read +59.6 uV/us with tgate_l and the default gmin in ``make study-accumulator-settle`` at the commit that added the accumulator, where the reset switch's channel and gmin offset the junctions, and reads +77.7 uV/us now, with no level dependence left. The rest is the junction leakage of the two tgate_l top-plate switches, which carry the integration current and whose size settling sets (R1). A top-plate switch whose nfet and pfet junctions balance, as those of tgate_long do, was not tried. tgate_long's balance is a difference of two currents of about 100 pA, so it holds only as well as the kit's junction models.

Injection and reset shift
-------------------------

A cycle with vin = vdac moves the output by 285 to 707 uV on the schematic and 361 to 825 uV on the extraction, the charge of the top-plate switches together with 1 us of the droop at 0.9 V. The release of rst moves the output by -5411 to +610 uV on the schematic and -6581 to -492 uV on the extraction. tgate_long has a larger channel than tgate_l, and its release shift is negative and larger at most corners, where that of tgate_l read +447 to +2831 uV on the extraction.

The converter's offset and nonlinearity
---------------------------------------

``make converter`` runs the loop model's target converter, second order with two 3-bit flashes and N = 128, with a first accumulator built from the settle and ac figures of the last accumulator sign-off, and ``make converter-extracted`` does the same with the settle figures of ``make study-accumulator-settle``. The guide Loop model of the ramp converters tells how the accumulator is modelled and how offset and INL are defined. The figures are in LSB of 14 bits, 73.24 uV, over 257 inputs from 0.482 V to 1.395 V.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - offset, schematic
     - 10.319
     - 9.240
     - 13.521
     - 7.318
     - 16.999
   * - INL, schematic
     - 0.157
     - 0.148
     - 0.148
     - 0.150
     - 0.145
   * - offset, extraction
     - 11.882
     - 10.466
     - 16.039
     - 8.686
     - 19.741
   * - INL, extraction
     - 0.142
     - 0.154
     - 0.146
     - 0.157
     - 0.146

The INL is within half an LSB at every corner on both views. An ideal first accumulator reads 0.168 LSB of INL on the same grid, the decoder's own quantization, so the accumulator adds no INL that this model resolves. The offset comes mostly from the injection of each cycle and the reset shift, and no row of the specification limits it.

Planted fault
-------------

tail_quarter is a patch under tests/faults that draws the tail device of the OTA at a quarter of its width, 3 um in place of 12 um, in the layout and the netlist. The sign-off run applies it to a copy of the project, rebuilds it with ``make layout`` and runs the row settling alone. In ``signoff run signoff/accumulator.toml`` the fault was caught on the schematic at all five corners.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - settle_ns
     - 910.1
     - 899.8
     - 965.8
     - 571.6
     - 918.5
   * - settle_step
     - 2
     - 3
     - 6
     - 1
     - 3
   * - idd_ua
     - 86.78
     - 85.80
     - 86.41
     - 87.41
     - 87.69

Open items
----------

The accumulator is not laid out, so settling and supply_current stay open on their layout rows, and the area row is not measured. The sign-off command holds a cell without a layout on its schematic with every cell inside it on its schematic too, so the view with the OTA, the switches and cap_array_l on their extraction is held by ``make study-accumulator-settle``, and signoff/pending names that as a tool item. The schematic netlists of the library give no junction areas, so the schematic sees no junction leakage (hoist:miss:schematic_junctions).
