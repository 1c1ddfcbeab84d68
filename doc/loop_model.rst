Loop model of the ramp converters
=================================

The package hoist.loop is a numpy model of the converters in "Digital Assisted High-Order Multi-Bit Analog to Digital Ramp Converters" (Liu, Bonizzoni and Maloberti). It gives you the resolution of each order from the paper's equations, the kT/C noise at the input, the roots and stability flag of each loop, the range of DC inputs each loop converts, and the largest swing of every accumulator. The converter this project builds is the second-order loop with two flashes of section III.A, and the model's main job is to confirm that its first accumulator, scaled by a1 = Cs/Cf, fits the OTA's output range.

Run it with ``python -m hoist.loop``. It prints its progress and its tables in about six seconds. You can change a coefficient on the command line, as in ``python -m hoist.loop two_flash.k1=0.75``. A coefficient that is missing, not a number or not finite stops the run with a message that names it.

Units
-----

Every level is in units of the DAC span, 1.2 V from vrefn = 0.3 V to vrefp = 1.5 V. A DC input x lies between -1/2 and +1/2 and stands for vin = 0.9 V + x times 1.2 V. The first accumulator of every loop computes

    v1[n+1] = v1[n] + x - d[n]

where d[n] is the DAC level of cycle n. In the circuit its output is 0.9 V plus a1 times 1.2 V times v1. A flash of bq bits has 2^bq levels spread evenly from -1/2 to +1/2, so its step is 1/(2^bq - 1), the same as the DAC's. An input beyond the end levels reads the end level, and an input exactly on a threshold reads the upper level. At reset every accumulator sits exactly on the middle threshold of its flash, so the first code of every loop is the level just above mid-scale, and the loops are slightly asymmetric.

How each scheme was rebuilt
---------------------------

The figures are missing from the text of the paper, so each loop is rebuilt from its equations and its description. One structure fits every equation the paper gives. The first accumulator delays by one cycle, and each later accumulator adds the new value of the one before it in the same cycle. Each flash reads its accumulator before the update, and the DAC level is the sum over the flashes of each flash's taps applied to its present and earlier codes. With this structure the model's own denominator, derived from the scheme and not typed in, equals equation (7) for the loop of Fig. 3 and equation (8) for the loop of Fig. 6, and the loop of Fig. 4 is stable exactly for k1 < 1.5 at k2 = 1, as the paper states. The tests check all three.

.. list-table::
   :header-rows: 1
   :widths: 14 16 70

   * - Scheme
     - Paper
     - How it is built
   * - first_order
     - Section II, Fig. 1
     - One accumulator and a comparator (a flash of one bit) driving a two-level DAC.
   * - incremental_2
     - Fig. 2 with k1 = k2 = 1
     - The conventional second-order incremental loop that the paper's reductions are measured against. One 3-bit flash on the second accumulator, and the DAC level fed into both accumulators. Its denominator is 1, a double root at the origin.
   * - injection
     - Section III.A, Fig. 2
     - As incremental_2, with the second accumulator adding k1 = 1/2 of the first and subtracting k2 = 0.75 of the DAC level, the auxiliary injection of the text. Its denominator is 1 + (k1 + k2 - 2)/z + (1 - k2)/z^2.
   * - fir_2
     - Section III.A, Fig. 3
     - Two accumulators with no injection between them, one 3-bit flash on the second, and the two-tap filter c1 + c2/z between the flash and the DAC. The paper names no taps, so the model takes c1 = 2 and c2 = -1, which put both roots of D2 at the origin as the taps of Fig. 6 do for D3.
   * - two_flash
     - Section III.A, Fig. 4
     - Two accumulators with no injection between them, a 3-bit flash on each, and the DAC level k1 q1 + k2 q2 with k1 = 0.8 and k2 = 1. The DAC cannot go beyond vrefn and vrefp, so the sum is clipped to the span. This is the target converter.
   * - incremental_3
     - Fig. 8, top
     - The conventional third-order incremental loop. One 3-bit flash on the third accumulator, and the DAC level fed into all three. Its denominator is 1.
   * - fir_3
     - Section III.B, Fig. 6
     - Three accumulators, one 3-bit flash on the third, and the three-tap filter c1 + c2/z + c3/z^2 with c1 = 3, c2 = -3 and c3 = 1.
   * - three_flash
     - Section III.B, Fig. 7
     - Three accumulators, a 3-bit flash on each, and the DAC level k (q1 + q2 + q3) with k = 1.

The level shift of the paper's section IV is not modelled.

Resolution and noise
--------------------

The resolution comes from equations (3), (5) and (6) with bq = 3. Each cycle samples kT/C twice on Cs, once for the input and once for the DAC level. A second-order loop weights the input of cycle k of N by k, so the rms of one independent sample each cycle reaches the input divided by the sum of the weights over the root of the sum of their squares, 6.96 at N = 64. The OTA's noise held on Cs when phi2 opens is weighted the same way, and its noise in the conversion band adds as it is. The bits that a noise allows are those whose quantization noise, LSB/sqrt(12) over the 1.2 V span, equals it. The table combines that noise with the quantization of equation (5).

These figures come from ``python -m hoist.loop``. They hold kT/C only, since the OTA is not designed yet.

.. list-table::
   :header-rows: 1

   * - N
     - Equation (5)
     - kT/C, 0.5 pF, 27 C
     - kT/C, 0.5 pF, 125 C
     - Bits, 0.5 pF, 125 C
     - kT/C, 1.0 pF, 125 C
     - Bits, 1.0 pF, 125 C
   * - 32
     - 12.04
     - 26.1 uV
     - 30.0 uV
     - 11.95
     - 21.2 uV
     - 12.00
   * - 64
     - 14.02
     - 18.5 uV
     - 21.3 uV
     - 13.50
     - 15.1 uV
     - 13.72
   * - 128
     - 16.01
     - 13.1 uV
     - 15.1 uV
     - 14.40
     - 10.7 uV
     - 14.83

Equation (3) gives 5, 6 and 7 bits and equation (6) gives 15.55, 18.48 and 21.45 bits at the same N. With kT/C alone, N = 64 stops half a bit short of 14 bits at 125 C, and N = 128 clears it. The OTA's flicker noise and its sampled broadband noise come on top of this, and the noise bench of the OTA supplies them.

Stability
---------

The model forms the denominator of each loop with every flash replaced by a unit gain and finds its roots with numpy. A second-order denominator is decided by the Jury conditions, which for D2 read \|c2 + 1\| < 1, c1 + c2 > 0 and c1 < 4 + c2. They are exact for coefficients that are exact, so c1 = 1.5 and c2 = 0 are called unstable although numpy returns their roots at 1 - 1.1e-16. Any other order is decided by its roots. In both cases a root within 1e-9 of the unit circle counts as on it, and a loop with a root on or outside the circle is unstable. The triple root of D3 at the origin is held to 1e-5, since a rounding error of 1e-15 in a tap moves it by the cube root of that error.

Every loop of the report is stable in ``python -m hoist.loop``. The loop of Fig. 2 has its roots at 0.375 ± 0.331j, magnitude 0.50, and the loop of Fig. 4 at 0.1 ± 0.436j, magnitude 0.45. The others, and the loop of Fig. 7 with k = 1, have all their roots at the origin.

Convertible input range
-----------------------

A loop converts a DC input when every accumulator stays within one DAC span of mid-scale for 1024 cycles from reset, eight conversions of N = 128. One span is the OTA's output range, 0.3 V to 1.5 V, at a stage gain of 1/2. The model runs 4097 inputs evenly across the DAC span, walks out from mid-scale to the first input that leaves the range on each side, and then narrows each end between its last good and first bad input to about 1e-11 of the span. An input at vrefp overloads the loop of Fig. 4 as the design review found. The first accumulator holds at 13/35 of a span and the second leaves its range in the third cycle, and a test holds both figures. A test also finds the same range for this loop after 128 cycles as after 1024.

.. list-table::
   :header-rows: 1

   * - Scheme
     - Range of x
     - Input range
     - Share of the DAC span
   * - first_order
     - -0.5000 to +0.5000
     - 0.300 V to 1.500 V
     - 100.0 %
   * - incremental_2
     - -0.4873 to +0.4873
     - 0.315 V to 1.485 V
     - 97.5 %
   * - injection
     - -0.4952 to +0.4957
     - 0.306 V to 1.495 V
     - 99.1 %
   * - fir_2
     - -0.4873 to +0.4873
     - 0.315 V to 1.485 V
     - 97.5 %
   * - two_flash
     - -0.3486 to +0.4124
     - 0.482 V to 1.395 V
     - 76.1 %
   * - incremental_3
     - -0.2576 to +0.2576
     - 0.591 V to 1.209 V
     - 51.5 %
   * - fir_3
     - none
     - 0.900 V only
     - 0.0 %
   * - three_flash
     - -0.4500 to +0.4819
     - 0.360 V to 1.478 V
     - 93.2 %

The target converter takes inputs from 0.482 V to 1.395 V, 76 % of the DAC span, close to the 80 % the plan expected. Its second accumulator sets both ends. The loop of Fig. 6 converts no input but mid-scale, because its first accumulator leaves the range for every other input of the grid.

The first accumulator and a1
----------------------------

Over the target's range the first accumulator of Fig. 4 swings at most 0.4771 spans, at the low end of the range. With a1 = 0.5 that is 0.286 V about 0.9 V, so the OTA's output runs from 0.614 V to 1.186 V, well inside 0.3 V to 1.5 V. a1 = 0.5 fits, and the largest a1 that would fit is 1.05. A test runs the sweep and holds this fit. A full-scale step of the accumulator stays a1 times 1.2 V, 0.6 V, whatever the swing.

Swings against the first-order loop
-----------------------------------

The report sweeps every loop over the target's range, ends included, and gives the largest swing of each accumulator in spans with its ratio to the first-order loop's 0.912 spans over the same inputs. These figures come from ``python -m hoist.loop``.

.. list-table::
   :header-rows: 1

   * - Scheme
     - Accumulator 1
     - Accumulator 2
     - Accumulator 3
     - DAC peak
   * - first_order
     - 0.912 (1.00)
     -
     -
     - 0.500
   * - incremental_2
     - 0.553 (0.61)
     - 0.624 (0.68)
     -
     - 0.500
   * - injection
     - 0.737 (0.81)
     - 0.519 (0.57)
     -
     - 0.500
   * - fir_2
     - 0.491 (0.54)
     - 0.624 (0.68)
     -
     - 1.071
   * - two_flash
     - 0.477 (0.52)
     - 1.000 (1.10)
     -
     - 0.500
   * - incremental_3
     - runs away
     - runs away
     - runs away
     - 0.500
   * - fir_3
     - runs away
     - runs away
     - runs away
     - 3.500
   * - three_flash
     - 0.857 (0.94)
     - 0.563 (0.62)
     - 0.627 (0.69)
     - 1.500

A swing beyond eight spans is shown as running away. The two single-flash third-order loops run away over part of this range with a 3-bit flash that ends at the DAC span.

Against the paper
-----------------

The paper measures each reduction against the incremental loop of the same order. The model compares the last accumulator of each pair over the target's range where both stay in range, and otherwise over the range the two share. These comparisons gate nothing.

.. list-table::
   :header-rows: 1

   * - Scheme
     - Compared over
     - Model
     - Paper
   * - injection against incremental_2
     - the target's range
     - 0.83
     - 0.85, 15 % less
   * - fir_2 against incremental_2
     - the target's range
     - 1.00
     - no benefit
   * - two_flash against incremental_2
     - the target's range
     - 1.60
     - almost half
   * - fir_3 against incremental_3
     - no common range
     -
     - about 23 % less
   * - three_flash against incremental_3
     - -0.258 to +0.258
     - 0.57
     - less than half

The model agrees with the paper on the loops of Fig. 2, Fig. 3 and Fig. 7. It does not reproduce the halving of the second accumulator's swing in Fig. 4. In the rebuilt loop that swing is smaller than in the conventional loop for inputs within a tenth of the span of mid-scale, but it reaches a full span at the ends of the range, where the DAC clips. A test holds both. Nor does the model reproduce Fig. 6, whose first accumulator leaves its range at once. Both differences may come from the rebuilt structure, since the paper's figures are not available. They do not touch the first accumulator, which is the block this release builds.

Offset and nonlinearity from the measured accumulator
-----------------------------------------------------

``python -m hoist.loop.converter [RUN [SETTLE]]`` runs the target converter at N = 128 with a first accumulator built from the figures that the settle and ac benches of an accumulator sign-off printed at each of the five corners. ``make converter`` runs it on build/signoff/accumulator. It reads droop_low_uv_us, droop_mid_uv_us, droop_high_uv_us, inject_uv and reset_shift_uv from spec/settle/<corner>/run.log and gain_db from spec/ac/<corner>/run.log under the run folder. Given a second folder as SETTLE, it reads the settle figures from there instead, from SETTLE/spec/settle/<corner>/run.log where SETTLE is the output of ``signoff sim`` and from SETTLE/settle.<corner>.out where it is the output of a settle study. ``make converter-schematic`` runs it so with build/signoff/settle_schematic, the settle bench with the accumulator on its schematic.

Every figure is a shift of the first accumulator's output, whose level is 0.9 V plus a1 times 1.2 V times its state v1, so a shift of u uV moves v1 by u / 0.6e6 spans at a1 = 0.5. Each cycle the model updates

    v1[n+1] = v1[n] + x - d[n] + droop(v1[n]) + c - loss v1[n]

where droop(v1) is the droop over one 1 us period at the present output level, linear between the three measured levels at 0.3 V, 0.9 V and 1.5 V and held flat beyond them. The loss comes from the OTA's open-loop gain A = 10^(gain_db / 20). Charge conservation at the virtual ground puts the integrator's pole at (1 + 1/A) / (1 + (1 + a1) / A), so a cycle loses a1 / (A + 1 + a1) of the state, not 1/A. The bench's inject_uv is the whole shift of a cycle with vin = vdac that starts from the reset shift, so it already holds that cycle's droop and loss. The injection c is inject_uv less the droop and the loss of that cycle, and the model's own quiet cycle therefore moves by inject_uv. The state starts from the reset shift, v1[0] = reset_shift_uv / 0.6e6 spans. The second accumulator, the flashes and the DAC stay ideal, the injection does not depend on the level, and the gain error of a1 is not modelled.

The model has no decoder of its own, so the converter decodes in the standard way for two plain accumulators. From reset, v2[N] = N v1[0] + W x - the sum of (N - n) d[n] over the cycles n = 0 to N - 1, with W = N (N + 1) / 2. The decoder adds the second flash's reading of the residue v2[N] to the weighted sum of the DAC levels and divides by W. The error of the ideal loop is then the residue's quantization error divided by W, at most half a flash step, 1 / (14 W) = 0.142 LSB of 14 bits at N = 128, while the residue stays within the flash. A test holds the ideal loop within that bound at every input of the grid.

The errors are taken on 257 inputs spread evenly over the range of the target converter found above, 0.482 V to 1.395 V, both ends included, in LSB of 14 bits (1.2 V / 2^14 = 73.24 uV). The INL is the largest distance of an error from the least-squares line through them, and the offset is that line's value at mid-scale, vin = 0.9 V. The error at mid-scale itself is not used, since the ideal residue at mid-scale sits on the middle threshold of the flash and reads half a step, which is the whole quantization bound. A corner whose INL is past 0.5 LSB is printed as a miss and the command still exits 0. A missing log, a missing or unreadable figure and a result that is not finite stop it with a message and a non-zero exit. The last lines name the corner of the worst INL and say whether every corner is within 0.5 LSB.

By hand, a charge c that the first accumulator gains every cycle adds to x - d[n] like the input and reads as an offset of c, so a flat droop of D uV/us reads as 2 D uV at the input. A reset shift r reads as an offset of 2 r / (N + 1), and a loss of the state each cycle reads as a gain error of about -2 loss / (k2 (N + 1)), since the mean of the second accumulator follows x / k2. Tests hold each of these, and the figure that the model's quiet cycle gives for inject_uv.

The row ideal of the table, which does not depend on the run, reads an offset of 0.004 LSB and an INL of 0.168 LSB in ``make converter``. That INL is the quantization of the residue flash, and it is part of every corner's INL.

Limits of the model
-------------------

Apart from the first accumulator of the converter study above, the model is ideal. Its accumulators have no finite gain, no settling error and no noise, its flashes have no offset, and its DAC levels are exact. The range and swing sweeps use DC inputs only, on a grid of 4097 points and at the refined ends, so a narrow pocket of inputs between grid points is not excluded.
