Accumulator
===========

The first accumulator is a switched-capacitor integrator with bottom-plate sampling around the OTA. Cs samples vin on its bottom plate in phi1 while its top plate sits at vcm, and in phi2 its top plate joins the virtual ground and its bottom plate moves to vdac, so that a1 (vin - vdac) moves onto Cf. rst shorts Cf at the start of a conversion and sets the output to vcm. Cs is the 8-unit group of cap_array_l and Cf its 16-unit group, so a1 = Cs / Cf = 0.5.

The cell accumulator is written by ``python -m hoist.build`` from hoist/blocks/accumulator.py through hoist/templates/accumulator.spice.j2 into build/spice/accumulator.spice. It holds only library cells, one ota, one cap_array_l and five tgate_l. It has no layout yet, so its rows are held on its schematic. The reset switch is tgate_l until the low-leakage reset switch is drawn.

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
     - top to vcm on phi1
     - holds the top plate while Cs samples
   * - xtop_sum
     - tgate_l
     - top to sum on phi2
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
     - tgate_l
     - sum to out on rst
     - shorts Cf at the start of a conversion

tgate_l is 6 nfet fingers of 4 um and 19 pfet fingers of 2 um at L = 0.15 um, sized at ss_cold for the signals near mid-scale.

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
   * - a1_err_pct
     - the gain error from the difference of the output moves of step 3 and step 1, each from the start of phi2 to the end of its fitted line, which cancels a constant injection
   * - inject_uv
     - the output shift over the first cycle with vin = vdac, read 479 ns into it and into the next
   * - reset_shift_uv
     - the output shift from 989 ns, before rst opens, to 479 ns into the next cycle

The bench states its transient tolerances, reltol = 1e-4, vntol = 1 uV, abstol = 1 pA, chgtol = 1 fC, the trapezoidal method and a fixed 0.5 ns step, and prints the transient's run time. A 60 uV band on a 0.9 V node needs reltol below its default of 1e-3.

The injection reads keep vin at 0.9 V through both reads. cap_array_l couples the bottom plate of Cs to the virtual ground through its wiring (see Gain error), so a change of vin before the second read would add its coupled charge to the injection. In runs of an earlier schedule that read the second point after phi1 had put 0.3 V on the bottom plate, which are not kept, the extraction of cap_array_l alone raised inject_uv by 3187 uV at tt, against 10.71 fF times 0.6 V over 2.0 pF, 3213 uV, by hand.

The bench's own tests run it on stand-ins of known figures (tests/test_settle_bench.py). A one-pole transconductor settles within 1.0 to 1.25 times its hand figure. A known leakage current into the virtual ground returns its slope within 2 % in both signs with settle_ns unchanged. Stand-ins settle just inside and just past 400 ns, and the slowest step is found whether it comes first or last. A constant injection cancels in a1_err_pct, a 10 fF coupling from the bottom plate to the virtual ground raises a1 by Cp / Cs without changing inject_uv, and a finite gain gives its 1/(A beta). A missing accumulator, a missing phase source or a phase at a fixed level prints no figure. tests/test_settle_schedule.py holds the schedule to the phase table and refuses a garbled sequence.

Results on the schematic
------------------------

Every figure of this table comes from ``signoff run signoff/accumulator.toml``, whose last line read SIGNOFF OPEN, open only on the accumulator's pending rows. The row settling holds settle_ns to at most 400 ns and supply_current holds idd_ua to at most 200 uA. Both are met on the schematic at all five corners. The netlist that the run writes for this item, netlists/accumulator.schematic.spice among its logs, holds the schematic of every cell inside the accumulator, so the OTA, tgate_l and cap_array_l are on their schematics here too.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - settle_ns
     - 213.5
     - 259.1
     - 325.4
     - 194.2
     - 255.6
   * - settle_step
     - 5
     - 5
     - 5
     - 2
     - 5
   * - idd_ua
     - 97.82
     - 97.05
     - 98.01
     - 97.73
     - 98.52
   * - droop_low_uv_us
     - -23.7
     - -17.7
     - -17.4
     - -29.8
     - -30.5
   * - droop_mid_uv_us
     - -23.6
     - -18.2
     - -16.6
     - -27.9
     - -25.8
   * - droop_high_uv_us
     - -23.7
     - -17.7
     - -77.6
     - -31.2
     - -112.8
   * - a1_err_pct
     - -0.0198
     - -0.0210
     - -0.0264
     - -0.0265
     - -0.0212
   * - inject_uv
     - 393.7
     - 316.0
     - 546.8
     - 261.8
     - 684.4
   * - reset_shift_uv
     - 1853.1
     - 3061.9
     - 530.0
     - 3318.6
     - 1066.8
   * - run time (s)
     - 29.4
     - 28.0
     - 30.7
     - 30.4
     - 29.1

The slowest step takes 325.4 ns at ss_hot, 19 % inside the row. The run time is the transient analysis time that ngspice reports for 13.63 us.

Results with the cells on their extraction
------------------------------------------

``make study-accumulator-settle`` runs the same bench with the accumulator on its schematic and the OTA, tgate_l and cap_array_l on the Magic RC extraction of the last accumulator sign-off. The study fails if settle_ns exceeds 400 ns or idd_ua exceeds 200 uA at any corner. Every figure of this table comes from one run of it on the extraction of the run above.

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
     - 261.5
     - 305.3
     - 238.5
     - 306.6
   * - settle_step
     - 1
     - 3
     - 5
     - 1
     - 1
   * - idd_ua
     - 97.92
     - 97.17
     - 98.10
     - 97.84
     - 98.61
   * - droop_low_uv_us
     - -23.2
     - -17.2
     - +108.0
     - -30.4
     - +133.7
   * - droop_mid_uv_us
     - -22.9
     - -17.2
     - +107.6
     - -30.2
     - +133.1
   * - droop_high_uv_us
     - -22.9
     - -17.2
     - +51.9
     - -30.2
     - +59.6
   * - a1_err_pct
     - -0.0454
     - -0.0457
     - -0.0447
     - -0.0515
     - -0.0394
   * - inject_uv
     - 449.1
     - 360.8
     - 686.6
     - 322.4
     - 860.3
   * - reset_shift_uv
     - 1716.4
     - 2831.2
     - 446.8
     - 2694.2
     - 1050.3
   * - run time (s)
     - 184.8
     - 163.1
     - 164.9
     - 182.8
     - 167.9

The slowest step takes 306.6 ns at ff_hot, 23 % inside the row. The extraction costs 12.0 to 13.6 s of transient time a simulated microsecond, against the 20.7 s of CPU a simulated microsecond of the design review's finding R18.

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
     - 97.82 uA
     - 97.81 uA into vdd at the OTA's operating point, with its 5 uA of ibias
     - 2 %
   * - a1_err_pct
     - -0.0198 %
     - -1/(A beta) = -0.0195 %, with A of 79.75 dB from the ac bench and beta of 0.528 from the MiM units and the OTA's input capacitance of 0.789 pF
     - 0.75 to 1.25 times
   * - settle_ns
     - 213.5 ns
     - 82.9 ns of slew at 7.24 V/us for 0.6 V, plus 9.2 time constants of 23.6 ns from the integration network's crossover in the loop bench, 300.6 ns
     - 0.6 to 1.2 times

The hand figure of settle_ns adds the slew and the linear settling in full, which overlap in the circuit, so the bench reads 71 % of it.

Gain error
----------

On the schematic a1_err_pct is the finite gain's -1/(A beta). With the cells on their extraction it reads 0.018 % to 0.026 % lower. The extracted cap_array_l and tgate_l of the sign-off run above carry these couplings, each summed over its pieces at tt, which move a1 on the extraction.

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
   * - a to b of the reset switch
     - 10.70 fF
     - adds to Cf
     - -0.54 %

The array's couplings raise a1 by 0.47 % and the reset switch lowers it by 0.54 %, so the hand figure of the shift is -0.07 %, against the -0.018 % to -0.026 % between the two tables. The coupling from ba to tb also lets a step of vin reach the virtual ground in phi1, outside the sampling. Over a conversion this charge does not build up, because the bottom plate returns the coupled charge each time it moves back, so the converter sees only the difference of the first and the last level of the bottom plate.

Droop
-----

The reset switch is open for the whole conversion with the output across it, and every leak into the virtual ground is integrated on Cf. At tt and at the cold corners the three levels drift alike within 3.3 uV/us on both views, -17 to -31 uV/us, so that leak does not depend on the voltage across the reset switch. Its cause is not found. At the hot corners the 1.5 V level drifts faster downward than the 0.9 V level, by 61 and 87 uV/us at ss_hot and ff_hot on the schematic and by 56 and 74 uV/us on the extraction. That is the pfet of the reset switch, whose gate at vdd leaves it only 0.3 V of off drive when the output is high.

The part common to all levels changes sign at the hot corners on the extraction, to +108 and +134 uV/us at 0.3 V. The schematic netlists of the library give no drain and source areas, so only the extraction holds the junctions of the switches on the virtual ground, whose leakage at 125 C flows out of it. This cause is reasoned from the two views and was not simulated apart, and the missing junctions are listed as hoist:miss:schematic_junctions. The droop stays listed as hoist:miss:virtual_ground_droop until the low-leakage reset switch is drawn and the loop model has costed what remains.

Injection and reset shift
-------------------------

A cycle with vin = vdac moves the output by 262 to 684 uV on the schematic and 322 to 860 uV on the extraction, the charge of the top-plate switches together with 1 us of the droop at 0.9 V. The release of rst moves the output by 530 to 3319 uV on the schematic and 447 to 2831 uV on the extraction. Both are offsets of the conversion that the loop model will turn into input-referred figures.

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
     - 910.2
     - 899.8
     - 966.2
     - 571.0
     - 918.6
   * - settle_step
     - 2
     - 3
     - 6
     - 5
     - 3
   * - idd_ua
     - 86.80
     - 85.81
     - 86.43
     - 87.44
     - 87.72

Open items
----------

The accumulator is not laid out, so settling and supply_current stay open on their layout rows, and the area row is not measured. The sign-off command holds a cell without a layout on its schematic with every cell inside it on its schematic too, so the view with the OTA, tgate_l and cap_array_l on their extraction is held by ``make study-accumulator-settle``, and signoff/pending names that as a tool item. The low-leakage reset switch, the droop study of the loop model, and the costs of the injection and the reset shift follow.
