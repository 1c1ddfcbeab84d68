Accumulator
===========

The first accumulator is a switched-capacitor integrator with bottom-plate sampling around the OTA. Cs samples vin on its bottom plate in phi1 while its top plate sits at vcm, and in phi2 its top plate joins the virtual ground and its bottom plate moves to vdac, so that a1 (vin - vdac) moves onto Cf. rst shorts Cf at the start of a conversion and sets the output to vcm. Cs is the 8-unit group of cap_array_l and Cf its 16-unit group, so a1 = Cs / Cf = 0.5.

The cell accumulator is written by ``python -m hoist.build`` from hoist/blocks/accumulator.py through hoist/templates/accumulator.spice.j2 into build/spice/accumulator.spice. It holds only library cells, one ota, one cap_array_l, four tgate_l and one tgate_long. The same module draws the cell whole into build/gds/accumulator.gds (see Layout), and ``signoff run signoff/accumulator.toml`` holds its rows on its own Magic RC extraction. The reset switch is tgate_long, the library's low-leakage switch (see Leakage into the virtual ground).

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

Layout
------

``python -m hoist.build`` also draws the accumulator whole, from hoist/blocks/accumulator.py into build/gds/accumulator.gds. The cell places the library's ota, cap_array_l, four tgate_l and tgate_long as subcells, each inside its own guard ring, and routes between them on metal 2 and metal 3. The array sits left of the OTA, mirrored top to bottom, so that its bus tb, the virtual ground, runs along its lower edge level with the OTA's inn line. The switches sit in two rows under the array, those on the top plate and the reset switch in the upper row and those on the bottom plate in the lower row. Positions are those of each subcell's lower-left corner in um from the cell's lower-left corner.

.. list-table::
   :header-rows: 1
   :widths: 16 16 20 12 12 12 12

   * - instance
     - cell
     - orientation
     - x
     - y
     - width
     - height
   * - xota
     - ota
     - as drawn
     - 78.445
     - 3.565
     - 65.785
     - 104.220
   * - xcaps
     - cap_array_l
     - mirrored top to bottom
     - 2.185
     - 30.600
     - 74.260
     - 82.880
   * - xtop_sum
     - tgate_l
     - as drawn
     - 3.685
     - 22.265
     - 16.610
     - 7.315
   * - xtop_vcm
     - tgate_l
     - as drawn
     - 24.115
     - 22.265
     - 16.610
     - 7.315
   * - xreset
     - tgate_long
     - mirrored top to bottom
     - 44.545
     - 22.265
     - 26.110
     - 7.315
   * - xbottom_vin
     - tgate_l
     - as drawn
     - 1.685
     - 12.810
     - 16.610
     - 7.315
   * - xbottom_vdac
     - tgate_l
     - as drawn
     - 22.115
     - 12.810
     - 16.610
     - 7.315

The virtual ground is the array's bus tb, a metal 3 link of 3.6 um across the 2 um channel to a via on the OTA's inn line, and two metal 3 stubs that rise from the upper row into the bus, from b of xtop_sum and from a of xreset. xreset is mirrored so that its a line faces the bus. Only the top plate's metal 2 line passes under the bus, and every phase line drops from its switch to the bottom edge, away from it. The top plate reaches its bus ta through a metal 2 line from b of xtop_vcm that passes under tb, and a metal 3 link in the channel between xtop_sum and xtop_vcm joins a of xtop_sum. Two vss lines on metal 3 shield that link from the phase risers of its two switches. The bottom plate leaves its bus ba at the top of the array and runs down the left edge to the a lines of the lower row. The output leaves the array's bus bb over the top of the OTA to the OTA's output trunk, and a second line from the foot of that trunk runs under the OTA to b of xreset. vcm runs from the OTA's inp line around the right and under the OTA to a of xtop_vcm.

Each phase has a metal 3 riser that drops from a via on its switch's en or en_b stub, just inside the ring, to its pin on the bottom edge. The risers of the upper row cross the lower row, whose lines carry the bottom plate and the inputs. A switch drives the bottom plate whenever its charge counts, so a phase edge that couples onto it leaves nothing on Cs. vin and vdac leave the lower row downward, and the phase pins, vin and vdac lie on metal 3 at the bottom edge. out is on the output line over the OTA, vcm on its line right of the OTA, ibias on the foot of the OTA's ibias trunk, vdd on a metal 1 rail between the two rows and vss on a metal 1 rail under the lower row.

The p-tap rings of the upper row join the array's ring on metal 1 and those of the lower row join the vss rail, which joins the array's ring up the left edge. The n-well rings of both rows join the vdd rail between them. The array's ring joins the ring of the OTA's Cc across the channel. vdd reaches the rail from the top band of the OTA's load ring, through a metal 2 line over the OTA and a metal 1 line down the channel.

The sign-off measures the accumulator at 16651 um2, against the plan's expected 16000 um2 and the area row's 30000 um2. Its cells cover 13761 um2 of it, 6885.6 um2 in the OTA, 6194 um2 in cap_array_l, 4 x 122.42 um2 in tgate_l and 191.91 um2 in tgate_long. The rest is the channel and the routing, and mostly the space that the OTA, 21.3 um taller than the array, leaves below the lower row.

The wiring of the whole cell adds 72.4 fF to the 998.3 fF that Magic extracts in its cells, 1070.7 fF in all (accumulator.wiring_fF of the same run).

``make centroids`` runs the centroid check on build/gds/accumulator.gds with the accumulator's own net names. Cs (top over bottom) and Cf (sum over out) of the placed array have their centroids 0.0 nm apart and an area ratio of 2.000000, and the pair (sum with d1 against vcm with n1) and the load (d1 with d1 against d1 with n1) of the placed OTA have theirs 0.0 nm apart. ``make rings`` finds 18 closed rings in the accumulator with its 66 device shapes inside them.

Couplings onto the virtual ground
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table sums the capacitances of the accumulator's RC extraction in ``signoff run signoff/accumulator.toml`` over the pieces of each net, and sets beside them the same sums over the extractions of the cells that carry the net, ota (inn), cap_array_l (tb), tgate_l (b of xtop_sum) and tgate_long (a of xreset), from the same run. The difference is what the accumulator's own wiring adds. Magic couples lines that lie up to 8 um apart.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - net coupled to sum
     - in the cells (fF)
     - in the accumulator (fF)
     - added by the wiring (fF)
   * - out
     - 33.605
     - 33.677
     - +0.072
   * - top
     - 26.267
     - 26.544
     - +0.277
   * - bottom
     - 10.709
     - 10.731
     - +0.022
   * - vcm
     - 10.193
     - 10.215
     - +0.022
   * - vdd
     - 6.150
     - 6.834
     - +0.684
   * - vss
     - 56.657
     - 56.244
     - -0.413
   * - rst_b
     - 2.096
     - 2.221
     - +0.125
   * - phi2_b
     - 1.136
     - 1.199
     - +0.063
   * - phi2
     - 0.700
     - 0.775
     - +0.075
   * - rst
     - 0.459
     - 0.485
     - +0.026
   * - phi1_b
     - 0
     - 0.036
     - +0.036
   * - phi1
     - 0
     - 0.031
     - +0.031

The wiring adds 0.356 fF from the phase lines to the virtual ground, most of it from rst_b, phi2 and phi2_b, the phase lines of the two switches on it, and 0.072 fF from the output. The top plate, which joins the virtual ground in phi2, gains 0.132 fF from phi2, 0.112 fF from phi2_b, 0.048 fF from phi1 and 0.031 fF from phi1_b. A first layout ran each phase riser just outside its switch's ring and had no shields. It added 0.56 fF from phi1 to the top plate, and inject_uv read 1242.7 uV at tt in a ``signoff sim`` of the settle bench, against 499.1 uV now. Those runs are not kept. In an extraction of a later trial, also not kept, cutting the phi1 riser short below its via took 0.135 fF off its coupling to the top plate, and the vss lines beside the link took off most of the rest. vdd gains 0.684 fF, which only loads the node.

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
   * - bias_v
     - the level of ibias at the end of step 1
   * - line_early_uv, line_late_uv
     - ibias against bias_v, 300 ns and 400 ns after step 1 starts
   * - line_area_uv_us
     - the area of ibias less bias_v over step 1
   * - tail_late_uv
     - the output less the fitted line of step 1, 400 ns after it starts

ibias is the gate line of the OTA's NMOS sinks. A full-scale step couples charge into it, and the line then recovers through the bias diode in about 40 ns and moves the sinks' current as it does. That recovery leaves the output a tail of 30 uV to 320 uV after the main settling, which sets settle_ns at every corner but ss_hot in the sign-off run of commit 46676fe. The last five figures measure the tail for the accumulator's behavioural model (see the guide Behavioural model of the accumulator) and gate nothing.

The bench states its transient tolerances, reltol = 1e-4, vntol = 1 uV, abstol = 1 pA, chgtol = 1 fC, the trapezoidal method and a maximum step of 1 ns (see Maximum time step), and prints the transient's run time. A 60 uV band on a 0.9 V node needs reltol below its default of 1e-3. The bench also sets gmin to 1e-15 S. The default of 1 pS, which ngspice puts across every junction, drives about 12 pA from each switch terminal on the virtual ground at tt and reads as droop (see Leakage into the virtual ground).

The injection reads keep vin at 0.9 V through both reads. cap_array_l couples the bottom plate of Cs to the virtual ground through its wiring (see Gain error), so a change of vin before the second read would add its coupled charge to the injection. In runs of an earlier schedule that read the second point after phi1 had put 0.3 V on the bottom plate, which are not kept, the extraction of cap_array_l alone raised inject_uv by 3187 uV at tt, against 10.71 fF times 0.6 V over 2.0 pF, 3213 uV, by hand.

The bench's own tests run it on stand-ins of known figures (tests/test_settle_bench.py). A one-pole transconductor settles within 1.0 to 1.25 times its hand figure. A known leakage current into the virtual ground returns its slope within 2 % in both signs with settle_ns unchanged. Stand-ins settle just inside and just past 400 ns, and the slowest step is found whether it comes first or last. A constant injection cancels in a1_err_pct, a 10 fF coupling from the bottom plate to the virtual ground raises a1 by Cp / Cs without changing inject_uv, and a finite gain gives its 1/(A beta). A missing accumulator, a missing phase source or a phase at a fixed level prints no figure. tests/test_settle_schedule.py holds the schedule to the phase table and refuses a garbled sequence.

Maximum time step
-----------------

The bench runs its transient at a maximum step of 1 ns. That is the longest step tried that holds settle_ns within 2 ns, every droop within 0.5 uV/us and inject_uv within 2 % of the figures at 0.5 ns, the step that the bench used before, at all five corners. ``make study-settle-step`` runs the bench at 0.5 ns, 1 ns, 1.5 ns and 2 ns on the accumulator's RC extraction from the last sign-off run, with nothing else of the bench changed. The figures below come from one such run on the extraction that ``signoff run signoff/accumulator.toml --only drc,lvs,pex`` wrote of the layout with the OTA's nulling nfet at its earlier 16/1, which was not run again at 12/1, with its five corners split over five processes and other runs on the machine at the same time. Its figures at 0.5 ns equal, to the digits that the guide gave them, those of the full sign-off run at 0.5 ns that the guide recorded before the step changed.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - largest change from 0.5 ns
     - tolerance
     - 1 ns
     - 1.5 ns
     - 2 ns
   * - settle_ns
     - 2 ns
     - +0.05 ns at ff_cold
     - -0.07 ns at ss_cold
     - -0.19 ns at ss_cold
   * - droop at any level
     - 0.5 uV/us
     - -0.34 uV/us, droop_mid_uv_us at ff_hot
     - +0.77 uV/us, droop_mid_uv_us at ff_cold
     - +1.47 uV/us, droop_mid_uv_us at tt
   * - inject_uv
     - 2 %
     - -0.27 % at ff_cold
     - -0.54 % at ff_cold
     - -0.66 % at ff_cold
   * - a1_err_pct
     -
     - +0.0002 at ff_hot
     - +0.0008 at ff_hot
     - +0.0011 at ff_hot
   * - run time
     -
     - 159 to 179 s
     - 182 to 201 s
     - 145 to 168 s

At 0.5 ns the run time was 261 to 314 s a corner. The step of 1.5 ns moves droop_mid_uv_us at ff_cold past its tolerance and takes longer than 1 ns, and 2 ns moves the droop at 0.9 V past it at tt, ff_cold and ff_hot. The run time is the transient analysis time that ngspice reports for the 13.63 us of the bench. Each table gives one corner.

At tt:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - 0.5 ns
     - 1 ns
     - 1.5 ns
     - 2 ns
   * - settle_ns
     - 287.41
     - 287.44
     - 287.36
     - 287.41
   * - settle_step
     - 1
     - 1
     - 1
     - 1
   * - idd_ua
     - 97.801
     - 97.801
     - 97.801
     - 97.800
   * - droop_low_uv_us
     - +0.023
     - +0.012
     - +0.127
     - +0.372
   * - droop_mid_uv_us
     - -0.030
     - -0.025
     - -0.022
     - +1.439
   * - droop_high_uv_us
     - -0.047
     - -0.048
     - -0.043
     - -0.041
   * - held_low_v
     - 0.30492
     - 0.30492
     - 0.30491
     - 0.30491
   * - held_mid_v
     - 0.89839
     - 0.89839
     - 0.89839
     - 0.89838
   * - held_high_v
     - 1.49345
     - 1.49345
     - 1.49345
     - 1.49345
   * - a1_err_pct
     - -0.2512
     - -0.2512
     - -0.2511
     - -0.2510
   * - inject_uv
     - 499.1
     - 499.1
     - 499.5
     - 499.2
   * - reset_shift_uv
     - -3206.3
     - -3204.9
     - -3201.1
     - -3204.5
   * - run time (s)
     - 282
     - 179
     - 201
     - 145

At ss_cold:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - 0.5 ns
     - 1 ns
     - 1.5 ns
     - 2 ns
   * - settle_ns
     - 268.26
     - 268.27
     - 268.19
     - 268.07
   * - settle_step
     - 3
     - 3
     - 3
     - 3
   * - idd_ua
     - 97.038
     - 97.038
     - 97.038
     - 97.038
   * - droop_low_uv_us
     - -0.063
     - -0.013
     - -0.014
     - -0.005
   * - droop_mid_uv_us
     - -0.022
     - -0.022
     - -0.013
     - -0.019
   * - droop_high_uv_us
     - -0.033
     - -0.031
     - -0.034
     - -0.028
   * - held_low_v
     - 0.30673
     - 0.30673
     - 0.30673
     - 0.30673
   * - held_mid_v
     - 0.90103
     - 0.90103
     - 0.90103
     - 0.90103
   * - held_high_v
     - 1.49667
     - 1.49667
     - 1.49667
     - 1.49666
   * - a1_err_pct
     - -0.2265
     - -0.2263
     - -0.2264
     - -0.2262
   * - inject_uv
     - 404.3
     - 404.2
     - 404.7
     - 404.2
   * - reset_shift_uv
     - -549.8
     - -548.1
     - -547.8
     - -554.1
   * - run time (s)
     - 299
     - 159
     - 190
     - 161

At ss_hot:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - 0.5 ns
     - 1 ns
     - 1.5 ns
     - 2 ns
   * - settle_ns
     - 299.11
     - 299.10
     - 299.08
     - 299.07
   * - settle_step
     - 5
     - 5
     - 5
     - 5
   * - idd_ua
     - 97.990
     - 97.990
     - 97.990
     - 97.990
   * - droop_low_uv_us
     - +60.307
     - +60.303
     - +60.306
     - +60.304
   * - droop_mid_uv_us
     - +59.889
     - +59.745
     - +59.753
     - +59.747
   * - droop_high_uv_us
     - +57.694
     - +57.692
     - +57.692
     - +57.726
   * - held_low_v
     - 0.30540
     - 0.30539
     - 0.30539
     - 0.30539
   * - held_mid_v
     - 0.89930
     - 0.89930
     - 0.89930
     - 0.89930
   * - held_high_v
     - 1.49494
     - 1.49494
     - 1.49494
     - 1.49494
   * - a1_err_pct
     - -0.2223
     - -0.2222
     - -0.2219
     - -0.2216
   * - inject_uv
     - 656.9
     - 656.9
     - 656.9
     - 657.3
   * - reset_shift_uv
     - -5071.2
     - -5071.0
     - -5070.0
     - -5070.1
   * - run time (s)
     - 261
     - 168
     - 182
     - 166

At ff_cold:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - 0.5 ns
     - 1 ns
     - 1.5 ns
     - 2 ns
   * - settle_ns
     - 241.37
     - 241.42
     - 241.38
     - 241.42
   * - settle_step
     - 1
     - 1
     - 1
     - 1
   * - idd_ua
     - 97.699
     - 97.699
     - 97.699
     - 97.699
   * - droop_low_uv_us
     - -0.041
     - -0.043
     - -0.035
     - -0.044
   * - droop_mid_uv_us
     - -0.043
     - -0.036
     - +0.727
     - -1.139
   * - droop_high_uv_us
     - -0.046
     - -0.031
     - -0.034
     - -0.038
   * - held_low_v
     - 0.30431
     - 0.30430
     - 0.30429
     - 0.30429
   * - held_mid_v
     - 0.89694
     - 0.89694
     - 0.89693
     - 0.89693
   * - held_high_v
     - 1.49128
     - 1.49128
     - 1.49127
     - 1.49127
   * - a1_err_pct
     - -0.2874
     - -0.2872
     - -0.2872
     - -0.2871
   * - inject_uv
     - 484.1
     - 482.8
     - 481.5
     - 480.9
   * - reset_shift_uv
     - -2802.4
     - -2802.2
     - -2795.9
     - -2797.0
   * - run time (s)
     - 314
     - 170
     - 183
     - 150

At ff_hot:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - 0.5 ns
     - 1 ns
     - 1.5 ns
     - 2 ns
   * - settle_ns
     - 317.41
     - 317.44
     - 317.44
     - 317.55
   * - settle_step
     - 1
     - 1
     - 1
     - 1
   * - idd_ua
     - 98.495
     - 98.495
     - 98.495
     - 98.495
   * - droop_low_uv_us
     - +78.328
     - +78.289
     - +78.287
     - +78.297
   * - droop_mid_uv_us
     - +78.153
     - +77.811
     - +78.041
     - +78.742
   * - droop_high_uv_us
     - +77.722
     - +77.720
     - +77.722
     - +77.727
   * - held_low_v
     - 0.30504
     - 0.30504
     - 0.30503
     - 0.30504
   * - held_mid_v
     - 0.89730
     - 0.89729
     - 0.89729
     - 0.89730
   * - held_high_v
     - 1.49167
     - 1.49167
     - 1.49166
     - 1.49167
   * - a1_err_pct
     - -0.2723
     - -0.2721
     - -0.2715
     - -0.2712
   * - inject_uv
     - 736.4
     - 735.4
     - 735.1
     - 737.8
   * - reset_shift_uv
     - -6903.7
     - -6903.8
     - -6899.8
     - -6898.8
   * - run time (s)
     - 281
     - 175
     - 182
     - 168

The same step holds less well on the schematic, where every device now carries its drawn junctions but no wire carries resistance. ``make study-settle-step-schematic`` runs the bench at 0.5 ns and 1 ns with the accumulator and every cell inside it on the schematic, and the table gives one such run on the netlists of commit 62959f1, one corner after another. At 1 ns droop_mid_uv_us moves by up to +16.52 uV/us at ff_hot and settle_ns by +3.39 ns at ff_cold, past the tolerances that the extraction holds. The schematic scatters at 0.5 ns too, by up to 1.6 uV/us about zero at the cold corners and tt. The figures of the schematic in Results and Leakage into the virtual ground come from the bench at 1 ns and carry this scatter, which stays listed as hoist:miss:schematic_step.

.. list-table::
   :header-rows: 1
   :widths: 14 28 18 18 18

   * - corner
     - figure
     - 0.5 ns
     - 1 ns
     - change
   * - tt
     - settle_ns
     - 213.42
     - 213.41
     - -0.01
   * - tt
     - droop_low_uv_us
     - -0.04
     - +0.07
     - +0.11
   * - tt
     - droop_mid_uv_us
     - -0.79
     - +0.03
     - +0.83
   * - tt
     - droop_high_uv_us
     - -0.16
     - +0.28
     - +0.44
   * - tt
     - a1_err_pct
     - -0.0200
     - -0.0198
     - +0.0001
   * - tt
     - inject_uv
     - 417.6
     - 417.7
     - +0.1
   * - tt
     - reset_shift_uv
     - -2098.5
     - -2099.4
     - -0.9
   * - tt
     - run time (s)
     - 61
     - 43
     - -18
   * - ss_cold
     - settle_ns
     - 260.27
     - 260.27
     - +0.00
   * - ss_cold
     - droop_low_uv_us
     - +0.02
     - -0.42
     - -0.45
   * - ss_cold
     - droop_mid_uv_us
     - +1.61
     - +0.54
     - -1.07
   * - ss_cold
     - droop_high_uv_us
     - -0.16
     - -0.02
     - +0.13
   * - ss_cold
     - a1_err_pct
     - -0.0211
     - -0.0211
     - +0.0000
   * - ss_cold
     - inject_uv
     - 334.4
     - 333.2
     - -1.2
   * - ss_cold
     - reset_shift_uv
     - 640.8
     - 641.4
     - +0.6
   * - ss_cold
     - run time (s)
     - 46
     - 20
     - -26
   * - ss_hot
     - settle_ns
     - 325.82
     - 325.81
     - -0.02
   * - ss_hot
     - droop_low_uv_us
     - +61.11
     - +61.10
     - -0.01
   * - ss_hot
     - droop_mid_uv_us
     - +59.94
     - +67.94
     - +8.00
   * - ss_hot
     - droop_high_uv_us
     - +59.00
     - +59.00
     - -0.00
   * - ss_hot
     - a1_err_pct
     - -0.0228
     - -0.0225
     - +0.0003
   * - ss_hot
     - inject_uv
     - 602.5
     - 608.4
     - +5.9
   * - ss_hot
     - reset_shift_uv
     - -3987.4
     - -3988.7
     - -1.3
   * - ss_hot
     - run time (s)
     - 41
     - 21
     - -20
   * - ff_cold
     - settle_ns
     - 194.35
     - 197.74
     - +3.39
   * - ff_cold
     - droop_low_uv_us
     - +0.28
     - -5.36
     - -5.64
   * - ff_cold
     - droop_mid_uv_us
     - +1.70
     - +9.49
     - +7.79
   * - ff_cold
     - droop_high_uv_us
     - -0.14
     - +0.21
     - +0.34
   * - ff_cold
     - a1_err_pct
     - -0.0259
     - -0.0255
     - +0.0004
   * - ff_cold
     - inject_uv
     - 292.7
     - 295.0
     - +2.3
   * - ff_cold
     - reset_shift_uv
     - -1104.3
     - -1106.4
     - -2.1
   * - ff_cold
     - run time (s)
     - 33
     - 18
     - -15
   * - ff_hot
     - settle_ns
     - 255.73
     - 255.73
     - -0.00
   * - ff_hot
     - droop_low_uv_us
     - +80.41
     - +85.01
     - +4.60
   * - ff_hot
     - droop_mid_uv_us
     - +83.83
     - +100.35
     - +16.52
   * - ff_hot
     - droop_high_uv_us
     - +79.79
     - +79.90
     - +0.11
   * - ff_hot
     - a1_err_pct
     - -0.0162
     - -0.0164
     - -0.0002
   * - ff_hot
     - inject_uv
     - 759.0
     - 775.0
     - +16.0
   * - ff_hot
     - reset_shift_uv
     - -5381.9
     - -5380.2
     - +1.7
   * - ff_hot
     - run time (s)
     - 38
     - 17
     - -21

The tests that run the bench on the schematic were run once at each step on the schematic before it carried junctions (``python -m pytest -s tests/test_accumulator.py tests/test_settle_bench.py``, one run on each step's commit). Every figure that they print stayed the same but one, the droop of the settle bench at ff_hot with tgate_l as the reset switch, which test_leak_study_matches_the_settle_bench_droop holds to 5 % of the droop study's figure.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - printed figure
     - 0.5 ns
     - 1 ns
     - hand or study
   * - idd_ua at tt
     - 97.80 uA
     - 97.80 uA
     - 97.81 uA
   * - a1_err_pct at tt
     - -0.0198 %
     - -0.0197 %
     - -0.0195 %
   * - settle_ns at tt
     - 213.6 ns
     - 213.6 ns
     - 303.4 ns
   * - droop_high_uv_us less droop_low_uv_us at ff_hot, tgate_l resetting
     - -82.73 uV/us
     - -84.88 uV/us
     - -83.20 uV/us
   * - settle_ns of the one-pole stand-in
     - 257.7 ns
     - 257.7 ns
     - 230.3 ns

Results
-------

Each table below gives one corner. The column schematic comes from ``make settle-schematic``, which runs the settle bench with the accumulator and every cell inside it on the schematic, here held to three cores. The column cells extracted comes from one run of ``make study-accumulator-settle``, with the accumulator on its schematic and the OTA, tgate_l, tgate_long and cap_array_l on the extraction of the sign-off run, its corners split over two processes. The column extraction comes from ``signoff run signoff/accumulator.toml``, whose last line read SIGNOFF PASS, with the accumulator on its own Magic RC extraction and five corners at a time. All three ran on commit 2d58c53 with the bench at its 1 ns maximum step. The shift is the extraction less the schematic, the change that the layout causes together with the schematic's own scatter at 1 ns (see Maximum time step). The run time is the transient analysis time that ngspice reports for the 13.63 us of the bench.

The row settling holds settle_ns to at most 400 ns and supply_current holds idd_ua to at most 200 uA. Both are met on the extraction at all five corners, the settling at worst in 347.5 ns at ss_hot, 13 % inside the row, and the supply current at most 98.50 uA at ff_hot.

At tt:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - schematic
     - cells extracted
     - extraction
     - shift
   * - settle_ns
     - 240.9
     - 273.9
     - 279.6
     - +38.7
   * - settle_step
     - 5
     - 3
     - 3
     -
   * - idd_ua
     - 97.80
     - 97.90
     - 97.80
     - +0.00
   * - droop_low_uv_us
     - +0.08
     - +0.48
     - +0.01
     - -0.08
   * - droop_mid_uv_us
     - +0.33
     - -0.02
     - -0.02
     - -0.35
   * - droop_high_uv_us
     - +0.37
     - -0.06
     - -0.05
     - -0.42
   * - held_low_v
     - 0.2993
     - 0.3045
     - 0.3048
     -
   * - held_mid_v
     - 0.8986
     - 0.8980
     - 0.8983
     -
   * - held_high_v
     - 1.4985
     - 1.4930
     - 1.4934
     -
   * - a1_err_pct
     - -0.0199
     - -0.2605
     - -0.2472
     - -0.2273
   * - inject_uv
     - 417.8
     - 484.2
     - 499.2
     - +81.4
   * - reset_shift_uv
     - -2458.1
     - -3392.2
     - -3449.0
     - -990.9
   * - run time (s)
     - 36.7
     - 309.5
     - 303.8
     -

At ss_cold:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - schematic
     - cells extracted
     - extraction
     - shift
   * - settle_ns
     - 277.2
     - 269.9
     - 266.4
     - -10.8
   * - settle_step
     - 5
     - 5
     - 1
     -
   * - idd_ua
     - 97.04
     - 97.15
     - 97.04
     - -0.00
   * - droop_low_uv_us
     - -0.48
     - -0.01
     - -0.01
     - +0.47
   * - droop_mid_uv_us
     - +0.78
     - -0.02
     - -0.02
     - -0.80
   * - droop_high_uv_us
     - -0.03
     - -0.04
     - -0.03
     - -0.01
   * - held_low_v
     - 0.3021
     - 0.3063
     - 0.3067
     -
   * - held_mid_v
     - 0.9015
     - 0.9007
     - 0.9010
     -
   * - held_high_v
     - 1.5014
     - 1.4963
     - 1.4967
     -
   * - a1_err_pct
     - -0.0211
     - -0.2367
     - -0.2247
     - -0.2037
   * - inject_uv
     - 332.7
     - 390.8
     - 404.2
     - +71.5
   * - reset_shift_uv
     - 364.6
     - -731.4
     - -785.7
     - -1150.3
   * - run time (s)
     - 34.6
     - 267.5
     - 300.4
     -

At ss_hot:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - schematic
     - cells extracted
     - extraction
     - shift
   * - settle_ns
     - 366.9
     - 353.3
     - 347.5
     - -19.3
   * - settle_step
     - 5
     - 5
     - 5
     -
   * - idd_ua
     - 97.99
     - 98.07
     - 97.99
     - -0.00
   * - droop_low_uv_us
     - +61.08
     - +60.60
     - +60.53
     - -0.55
   * - droop_mid_uv_us
     - +65.92
     - +59.74
     - +59.73
     - -6.19
   * - droop_high_uv_us
     - +59.02
     - +57.58
     - +57.50
     - -1.52
   * - held_low_v
     - 0.3006
     - 0.3052
     - 0.3054
     -
   * - held_mid_v
     - 0.8996
     - 0.8991
     - 0.8993
     -
   * - held_high_v
     - 1.4995
     - 1.4947
     - 1.4949
     -
   * - a1_err_pct
     - -0.0226
     - -0.2226
     - -0.2117
     - -0.1891
   * - inject_uv
     - 602.8
     - 664.5
     - 657.0
     - +54.2
   * - reset_shift_uv
     - -4102.2
     - -4930.9
     - -5083.2
     - -981.0
   * - run time (s)
     - 36.9
     - 289.8
     - 307.2
     -

At ff_cold:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - schematic
     - cells extracted
     - extraction
     - shift
   * - settle_ns
     - 177.7
     - 238.3
     - 242.5
     - +64.8
   * - settle_step
     - 5
     - 1
     - 1
     -
   * - idd_ua
     - 97.70
     - 97.81
     - 97.70
     - -0.00
   * - droop_low_uv_us
     - +1.51
     - +0.17
     - -0.04
     - -1.55
   * - droop_mid_uv_us
     - +9.46
     - -0.04
     - -0.04
     - -9.50
   * - droop_high_uv_us
     - +0.22
     - -0.05
     - -0.05
     - -0.27
   * - held_low_v
     - 0.2977
     - 0.3031
     - 0.3041
     -
   * - held_mid_v
     - 0.8971
     - 0.8959
     - 0.8968
     -
   * - held_high_v
     - 1.4970
     - 1.4902
     - 1.4911
     -
   * - a1_err_pct
     - -0.0253
     - -0.3017
     - -0.2860
     - -0.2607
   * - inject_uv
     - 288.3
     - 359.7
     - 481.1
     - +192.8
   * - reset_shift_uv
     - -1406.4
     - -3196.5
     - -3222.2
     - -1815.8
   * - run time (s)
     - 35.1
     - 274.3
     - 320.6
     -

At ff_hot:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - schematic
     - cells extracted
     - extraction
     - shift
   * - settle_ns
     - 295.6
     - 273.9
     - 267.8
     - -27.8
   * - settle_step
     - 5
     - 5
     - 5
     -
   * - idd_ua
     - 98.50
     - 98.58
     - 98.50
     - -0.00
   * - droop_low_uv_us
     - +86.47
     - +78.75
     - +78.60
     - -7.87
   * - droop_mid_uv_us
     - +99.99
     - +79.12
     - +77.83
     - -22.15
   * - droop_high_uv_us
     - +79.87
     - +77.70
     - +77.67
     - -2.19
   * - held_low_v
     - 0.2996
     - 0.3055
     - 0.3050
     -
   * - held_mid_v
     - 0.8984
     - 0.8977
     - 0.8973
     -
   * - held_high_v
     - 1.4984
     - 1.4920
     - 1.4916
     -
   * - a1_err_pct
     - -0.0160
     - -0.2726
     - -0.2584
     - -0.2423
   * - inject_uv
     - 779.2
     - 825.9
     - 736.2
     - -43.0
   * - reset_shift_uv
     - -5670.6
     - -6648.1
     - -6967.2
     - -1296.6
   * - run time (s)
     - 32.8
     - 304.6
     - 327.0
     -

Against the schematic, the layout moves the worst step by -27.8 ns at ff_hot to +64.8 ns at ff_cold. The column with the cells extracted holds nearly all of it, so it comes from the cells, and the accumulator's own wiring moves settle_ns by -6.2 ns to +5.7 ns. a1_err_pct falls by 0.19 % to 0.26 %, which Gain error traces to the couplings of the array and the reset switch, and the wiring gives back 0.011 % to 0.016 % of it. inject_uv moves by -43.0 uV at ff_hot to +192.8 uV at ff_cold, and the wiring's own share lies between -89.7 uV and +121.4 uV.

At tt and the cold corners the droop on the extraction lies within 0.05 uV/us of zero at every level. On the schematic it lies within 0.8 uV/us of zero at tt and ss_cold, and between +0.22 and +9.46 uV/us at ff_cold, which is the schematic's scatter at 1 ns. At the hot corners both views drift upward from the junction leakage of the switches, which the schematic's netlists carry too. The extraction reads 57.50 to 60.53 uV/us at ss_hot and 77.67 to 78.60 uV/us at ff_hot, and the schematic 59.02 to 65.92 uV/us and 79.87 to 99.99 uV/us. With the schematic at 0.5 ns in the run of Maximum time step, on commit 62959f1, its droop lay within 1.31 uV/us of that run's extraction at ss_hot and 2.1 to 6.0 uV/us above it at ff_hot. The wiring moves the droop by at most 1.29 uV/us. Leakage into the virtual ground tells where that current comes from.

The extraction costs 22.0 to 24.0 s of transient time a simulated microsecond with five corners on the machine at once, against 19.6 to 22.7 s with only the cells extracted, four corners at a time beside the sign-off's planted faults, and the 20.7 s of CPU a simulated microsecond of the design review's finding R18, which was measured at the earlier 0.5 ns step.

The same sign-off run measured the loop bench's reset networks with tgate_long as the reset switch, on the OTA's extraction. Their least margin is 58.94 deg at ff_cold, with phi2 closed, against the 55 deg of phase_margin.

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
     - -0.0199 %
     - -1/(A beta) = -0.0195 %, with A of 79.75 dB from the ac bench and beta of 0.528 from the MiM units and the OTA's input capacitance of 0.789 pF
     - 0.75 to 1.25 times
   * - settle_ns
     - 240.9 ns
     - 82.9 ns of slew at 7.24 V/us for 0.6 V, plus 9.2 time constants of 23.4 ns from the integration network's crossover in the loop bench, 298.1 ns
     - 0.6 to 1.2 times

The hand figure of settle_ns adds the slew and the linear settling in full, which overlap in the circuit, so the bench reads 81 % of it.

Gain error
----------

On the schematic a1_err_pct is the finite gain's -1/(A beta). On the extraction it reads 0.20 % to 0.26 % lower. The accumulator's extraction in ``signoff run signoff/accumulator.toml`` carries these couplings, each summed over its pieces at tt, which move a1.

.. list-table::
   :header-rows: 1
   :widths: 30 14 36 20

   * - coupling
     - value
     - where it acts in phi2
     - shift of a1
   * - bottom to top, across Cs
     - 8.51 fF
     - adds to Cs
     - +0.85 %
   * - bottom to sum, bottom plate of Cs to the virtual ground
     - 10.73 fF
     - adds to Cs
     - +1.07 %
   * - sum to out, across Cf
     - 33.68 fF
     - adds to Cf
     - -1.68 %
   * - top to out, top plate of Cs to the output
     - 10.60 fF
     - adds to Cf, since the top plate is on the virtual ground
     - -0.53 %

Of the 33.68 fF across Cf, 18.42 fF lie in cap_array_l, 15.18 fF between a and b of tgate_long, and 0.07 fF in the accumulator's wiring. The hand figure of the shift is -0.29 %, against -0.23 % at tt between the schematic and the extraction. The a-to-b wiring of tgate_l is 10.70 fF, and the 4.5 fF more of tgate_long move a1 by -0.22 % by hand. With the cells on their extraction at tt, a1_err_pct read -0.045 % with tgate_l in ``make study-accumulator-settle`` at the commit that added the accumulator, and reads -0.251 % on the extraction now. The coupling from the bottom plate to the virtual ground also lets a step of vin reach the virtual ground in phi1, outside the sampling. Over a conversion this charge does not build up, because the bottom plate returns the coupled charge each time it moves back, so the converter sees only the difference of the first and the last level of the bottom plate.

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

ngspice's default gmin of 1 pS across every junction was the whole droop at tt and at the cold corners. A switch terminal meets one junction of every finger, so each tgate_l terminal at 0.9 V draws 19 pfet junctions from vdd and feeds 6 nfet junctions to vss, 13 pS times 0.9 V or 11.7 pA at tt. The integration network has three tgate_l terminals and the 32 net junctions of tgate_long on the virtual ground, 63.9 pA by hand against 63.9 pA in the study and -32 uV/us on Cf. With gmin lowered the same network draws 0.05 to 0.08 pA at those corners. The test test_default_gmin_gives_the_droop_at_tt checks the hand figure on the schematic, whose drawn junctions leave it at 63.88 pA with the default gmin and add to the 0.048 pA that the network draws at tt with gmin lowered. test_leak_study_matches_the_settle_bench_droop checks the study's current against the settle bench's droop at ff_hot, with tgate_l as the reset switch, as the change from the low to the high level where the bench held its output: the junctions on the virtual ground sit at 0.9 V at every level, so their current drops out, and the change is the reset switch's channel, 147.3 pA or -84.9 uV/us against -88.6 uV/us in the bench.

At 125 C the junctions leak for real. An nfet diffusion draws current out of the node, and a pfet diffusion feeds it. The terminal a of tgate_l loses about 88 pA and b 25 pA at both hot corners, which share the kit's junction model. The current that remains on the virtual ground is that of the top-plate switches, -25.1 pA from xtop_vcm through its b and -113 pA from xtop_sum, which has both its terminals there in phi2. Over Cf that is the upward drift of 58 to 78 uV/us in the settle bench on the extraction.

The schematic netlists give every device the drain and source areas and perimeters of its drawn fingers, so the schematic drifts with the extraction at the hot corners. The table sets the droop of ``make settle-schematic`` and that of the extraction in ``signoff run signoff/accumulator.toml``, the runs of Results at the bench's 1 ns step, beside the schematic at 0.5 ns from the run of ``make study-settle-step-schematic`` in Maximum time step, all in uV/us. The integration network draws -138.9 pA at ff_hot with the cells on their schematic, in the droop study as test_leak_study_matches_the_settle_bench_droop runs it, and over Cf of 16 units of 0.1084 pF, 1.735 pF, that is +80.0 uV/us by hand. The schematic at 1 ns reads up to 100.35 uV/us at 0.9 V there, and at 0.5 ns 79.79 to 83.83 uV/us, near the hand figure and 2.1 to 6.0 uV/us above the extraction.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - droop_low_uv_us, schematic
     - +0.07
     - -0.42
     - +61.10
     - -5.36
     - +85.01
   * - droop_low_uv_us, schematic at 0.5 ns
     - -0.04
     - +0.02
     - +61.11
     - +0.28
     - +80.41
   * - droop_low_uv_us, extraction
     - +0.01
     - -0.01
     - +60.30
     - -0.04
     - +78.29
   * - droop_mid_uv_us, schematic
     - +0.03
     - +0.54
     - +67.94
     - +9.49
     - +100.35
   * - droop_mid_uv_us, schematic at 0.5 ns
     - -0.79
     - +1.61
     - +59.94
     - +1.70
     - +83.83
   * - droop_mid_uv_us, extraction
     - -0.02
     - -0.02
     - +59.75
     - -0.04
     - +77.81
   * - droop_high_uv_us, schematic
     - +0.28
     - -0.02
     - +59.00
     - +0.21
     - +79.90
   * - droop_high_uv_us, schematic at 0.5 ns
     - -0.16
     - -0.16
     - +59.00
     - -0.14
     - +79.79
   * - droop_high_uv_us, extraction
     - -0.05
     - -0.03
     - +57.69
     - -0.03
     - +77.72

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
     - the reset switch passes -0.87 pA to -0.28 pA over the three levels, against -89.9 pA to +37.2 pA for tgate_l in the same run of ``make study-droop``. On the schematic before it carried junctions, the droop at 1.5 V fell from -112.8 uV/us with tgate_l, in the sign-off run of the commit that added the accumulator, to -0.73 uV/us in ``make settle-schematic``, which was within the bench's scatter. With the drawn junctions the schematic reads +79.90 uV/us there, the junction leakage of the top-plate switches
   * - xtop_vcm turned to face the top plate with b
     - its current into the virtual ground falls from -88.0 pA, in a run of the study before the turn that is not kept, to -25.1 pA, and the total from -202 pA to -139 pA

On the extraction the droop at ff_hot and 1.5 V does not fall a hundredfold. It read +59.6 uV/us with tgate_l and the default gmin in ``make study-accumulator-settle`` at the commit that added the accumulator, where the reset switch's channel and gmin offset the junctions, and reads +77.7 uV/us on the accumulator's extraction in ``signoff run signoff/accumulator.toml``, with no level dependence left. The rest is the junction leakage of the two tgate_l top-plate switches, which carry the integration current and whose size settling sets (R1). A top-plate switch whose nfet and pfet junctions balance, as those of tgate_long do, was not tried. tgate_long's balance is a difference of two currents of about 100 pA, so it holds only as well as the kit's junction models.

Injection and reset shift
-------------------------

In the runs of Results, a cycle with vin = vdac moves the output by 295 to 775 uV on the schematic and 404 to 735 uV on the extraction, the charge of the top-plate switches together with 1 us of the droop at 0.9 V. The release of rst moves the output by -5380 to +641 uV on the schematic and -6904 to -548 uV on the extraction. tgate_long has a larger channel than tgate_l, and its release shift is negative and larger at most corners, where that of tgate_l read +447 to +2831 uV with the cells on their extraction in ``make study-accumulator-settle`` at the commit that added the accumulator.

The converter's offset and nonlinearity
---------------------------------------

``make converter`` runs the loop model's target converter, second order with two 3-bit flashes and N = 128, with a first accumulator built from the settle and ac figures of the last accumulator sign-off, which are those of the extraction. ``make converter-schematic`` does the same with the settle figures of ``make settle-schematic``. The guide Loop model of the ramp converters tells how the accumulator is modelled and how offset and INL are defined. The figures are in LSB of 14 bits, 73.24 uV, over 257 inputs from 0.482 V to 1.395 V, from one run of each on the runs of Results.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - offset, schematic
     - 10.512
     - 9.371
     - 14.909
     - 7.566
     - 18.846
   * - INL, schematic
     - 0.154
     - 0.151
     - 0.144
     - 0.150
     - 0.151
   * - offset, extraction
     - 12.262
     - 10.803
     - 15.797
     - 11.992
     - 17.148
   * - INL, extraction
     - 0.155
     - 0.143
     - 0.161
     - 0.140
     - 0.148

The INL is within half an LSB at every corner on both views, at most 0.161 LSB at ss_hot on the extraction. Magic names the pieces of the RC extraction differently from one run to the next, so a second sign-off run of the same layout can read the settle figures a little away from these. In the CI run of the commit that laid out the accumulator, at the earlier 0.5 ns step, that was up to 0.67 uV/us of droop, 1.2 uV of injection and 0.03 ns of settling, and its ``make converter`` gave an INL of at most 0.169 LSB at ss_hot. An ideal first accumulator reads 0.168 LSB of INL on the same grid, the decoder's own quantization, so the accumulator adds no INL that this model resolves. The offset comes mostly from the injection of each cycle and the reset shift, and no row of the specification limits it.

Planted faults
--------------

The faults are patches under tests/faults that the sign-off run applies to a copy of the project, which it rebuilds with ``make layout``. In ``signoff run signoff/accumulator.toml`` all three were caught.

.. list-table::
   :header-rows: 1
   :widths: 18 46 36

   * - fault
     - what the patch does
     - how the sign-off run catches it
   * - out_bias_short
     - adds one metal 2 shape to the accumulator's generator, from the output line under the OTA up to the foot of the OTA's ibias trunk
     - lvs of the accumulator, which reports that the ports ibias and out are shorted
   * - tail_quarter
     - draws the OTA's tail at a quarter of its width, 3 um in place of 12 um, in the layout and the netlist
     - spec:settling on the accumulator's extraction, whose settle bench reads 589.0 to 955.2 ns at the five corners
   * - miller_half
     - halves the OTA's Cc to 8 units in the layout and the netlist
     - spec:phase_margin, whose least margin falls to 25.4 deg at ff_cold

tail_quarter reads these figures on the extraction.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - settle_ns
     - 909.8
     - 900.1
     - 955.2
     - 589.0
     - 914.5
   * - settle_step
     - 3
     - 2
     - 6
     - 1
     - 3
   * - idd_ua
     - 86.80
     - 85.83
     - 86.43
     - 87.44
     - 87.71

Datasheet
---------

``make datasheet`` runs ``python -m hoist.datasheet build/signoff/accumulator build/datasheet`` after a sign-off and writes the Accumulator datasheet and its pictures from that run folder and the layout it judged. ``make`` ends with it, and CI runs it on its own sign-off. The committed copy in doc/datasheet comes from ``make datasheet OUT=doc/datasheet`` on the run that its header names. The generator takes the worst value, its corner and the status of each row from the run's table, and each corner's value from values.csv. It fails on a row or corner missing from them, a garbled number, bench files that disagree with what the benches printed, and a layout other than the one the run judged. A run whose last line is not SIGNOFF PASS gives a page that says so and calls no row met.

For the pictures the ac bench also sweeps the OTA open loop from 1 Hz to 1 GHz at 20 points a decade, and the settle bench writes the line fitted to every held step and the output over its worst step. Both write with wrdata into their own run folders. Neither prints a figure it did not print before. ``make settle-schematic`` printed the same 12 figures at each of the five corners before and after the change, and ``signoff run signoff/accumulator.toml -j 4`` printed the same 185 figures in its 70 bench logs as the sign-off run of the main branch before the change, and ended in SIGNOFF PASS.

Views
-----

The build writes the accumulator's LEF abstract into build/lef/accumulator.lef with Magic's ``lef write -pinonly`` on build/mag/accumulator.mag. It holds the cell's outline, 146.565 um by 113.480 um, a pin on each of the 17 ports where the layout labels it, and the rest of the metal as obstructions. Its first line names the generator, and the build writes that line too, so that the committed lef/accumulator.lef and the built one are equal byte for byte. ``signoff run signoff/accumulator.toml`` judges the LEF against the layout with its lef check and the committed copy against the built one with its rebuilt check, and both passed in the run of the datasheet. The guide xschem views gives the symbols of the accumulator and the OTA and the testbench that CI netlists and runs.

Behavioural model
-----------------

models/accumulator.va is a behavioural model of the accumulator in Verilog-A with the cell's pins, and models/ holds its card for each corner. The guide Behavioural model of the accumulator gives its design, its parameters and their sources, and how it compares with the transistor level.

Open items
----------

At the settle bench's 1 ns maximum step the schematic's droop scatters past the tolerances that the extraction holds, by up to 16.52 uV/us at ff_hot (see Maximum time step), and stays listed as hoist:miss:schematic_step.
