Design review table
===================

This table follows each finding of the design review of the first accumulator, each case of the second review that held and each finding of the review of the OTA section, to the fix that the design carries and the test or run that covers it. A row whose test is not written yet says so and names its row in signoff/pending.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 2/4 um switch passing 0.9 V at ss_cold is about 120 kOhm, and a mid-scale integration step then misses 400 ns.
     - high
     - Switches that can sit between 0.7 V and 1.1 V are sized at ss_cold. tgate_l has 6 nfet fingers of 4 um and 19 pfet fingers of 2 um.
     - Row tgate_ron, met at all five corners after extraction, worst 14565 ohm at ss_cold in ``signoff run signoff/primitives.toml``. The mid-scale settle steps are not written yet (accumulator:spec:settling).
   * - R2
     - A bench that clocks at a fixed 1.8 V while vdd is 1.71 V hides the weak switch by a factor of about 7.
     - high
     - Every bench drives its phases from vdd of the corner.
     - The tgate bench drives its gates from ``{vdd}``, and a test renders it and finds no fixed gate level. The accumulator benches are not written yet (hoist:block:ota, hoist:block:accumulator).
   * - R3
     - Steps of +1.2 V then -1.2 V never reach 0.3 V and never end at mid-scale.
     - high
     - The settle sequence reaches both ends and adds mid-scale steps.
     - Not written yet (accumulator:spec:settling).
   * - R4
     - A settling band centred on the ideal value never closes, and one centred on the end of a normal phase caps the figure at 480 ns.
     - medium
     - Each measured phase is held for 2 us and the band is centred on its end.
     - Not written yet (accumulator:spec:settling).
   * - R5
     - Phase margin budgeted without C1, the switches and the hold and reset networks was 52 deg in integration and 43 deg in hold.
     - high
     - A 10 uA tail, a nulling transistor from the start, and a loop bench over all three networks.
     - Not written yet (accumulator:spec:phase_margin, hoist:fault:miller_half).
   * - R6
     - A quarter-width tail still settled inside 400 ns with a 20 uA tail.
     - high
     - The OTA is sized for the least current that meets every row with about 30 % margin.
     - Not written yet (hoist:fault:tail_quarter).
   * - R7
     - kT/C alone is 18.5 uV, but the OTA adds about 33 uV, so N = 64 gives about 13 bits.
     - medium
     - The plan states 13 bits at N = 64. R11 below shows that N = 128 alone is not enough either.
     - The loop model prints the resolution at N = 32, 64 and 128 with the kT/C of Cs at 27 C and 125 C, 18.5 uV and 13.60 bits at N = 64 and 27 C for kT/C alone (``python -m hoist.loop``, and the section Resolution and noise of Loop model of the ramp converters). The OTA topology study measures the three terms on its stand-ins and gives the converter's noise at N = 128, 20.3 uV and 14.06 bits at ff_hot for the chosen topology A with Cs of 1.0 pF (``make study-ota``, and the section The choice of OTA topology study). The noise bench of the OTA itself is not written yet (hoist:block:ota).
   * - R8
     - An input at the end of the DAC span overloads the second accumulator within about three cycles.
     - medium
     - The convertible input range is the part of the span over which the loop model stays bounded.
     - The loop model's range of the two-flash loop, 0.482 V to 1.395 V or 76 % of the span (``python -m hoist.loop``). The test test_an_input_at_vrefp_overloads_the_two_flash_loop finds the second accumulator out of range in the third cycle, and test_range_of_the_two_flash_loop finds the loop in range at the refined ends and out of range 1e-6 beyond them.
   * - R9
     - Roots exactly on the unit circle come out as 1 - 1.1e-16 and are called stable.
     - low
     - Jury conditions for D2 and a 1e-9 tolerance on the circle.
     - The tests test_d2_on_the_circle_is_unstable, test_d2_just_inside_and_outside_the_circle, test_root_within_the_tolerance_of_the_circle_counts_as_on_it, test_d3_on_inside_and_outside_the_circle and test_d3_triple_root_moves_by_the_cube_root_of_a_rounding_error.
   * - R10
     - Reset through a 120 kOhm switch leaves 145 uV of the last conversion.
     - low
     - The rst switch is sized with the others, and the settle bench prints the residue.
     - The switch is tgate_l (R1). The residue print is not written yet (accumulator:spec:settling).

Cases of the second review
--------------------------

Both cases were run on a stand-in, a plain two-stage Miller OTA at the plan's figures (10 uA tail, 40 uA second stage, 10/1 pair and mirror, 80/1 output device, 1 pF Cc with 2 kOhm, 1 pF load) at tt. Its bias current, Rz and Cc are ideal, so it only stands in for the OTA that is not designed yet. You rerun it with ``make study-review``, which prints every figure quoted here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - N = 128 does not reach 14 bits with the plan's OTA. Its noise is flicker noise, so halving the band only takes it from 34.4 uV (1 Hz to 8 kHz) to 32.0 uV (1 Hz to 4 kHz). With the 13 uV of kT/C at N = 128 the total is 34.5 uV against the 21 uV of LSB/sqrt(12) at 14 bits.
     - high
     - The OTA's noise budget for 14 bits at N = 128 is about 16 uV from 1 Hz to 4 kHz. Four times the area of the pair and the mirror at the same W/L gave 16.3 uV on the stand-in, which with kT/C is 20.8 uV and leaves no margin. The OTA must meet the budget by device area or by chopping, and its compensation must be redone for the larger gates.
     - The OTA topology study prints vn_4k_uv for both candidates at tt, ss_cold and ff_hot. The chosen stand-in, topology A with an 80/2 pair and Cs of 1.0 pF, reads 9.3 uV at tt and 10.8 uV at ff_hot, and its converter total at N = 128 is 20.3 uV at ff_hot, inside the 21.1 uV of 14 bits (``make study-ota``). The OTA's own noise bench is not written yet (hoist:block:ota).
   * - R12
     - The plain Miller OTA rejects supply ripple by only 23.4 dB at 1 MHz in unity gain (43.4 dB at 100 kHz), against the 40 dB of the psrr row. Cc joins the output to the gate of a device whose source is vdd, and the first stage must supply the current that flows through it.
     - medium
     - Return Cc to a low-impedance node referred to ground, such as the source of an NMOS cascode in the first stage, and redo the headroom and phase-margin budgets for it. A sketch of this fix at the same currents, which is not kept here, found no setting of Cc and Rz with a stable loop gain, since its cascode's gm was no larger than gm1. The design must give the cascode about three times gm1 without raising the noise.
     - The OTA topology study compared A with C, which returns Cc to the source of an NMOS cascode. C rejects vdd by 46 dB to 52 dB at 1 MHz but totals 30.7 uV of converter noise at ff_hot, so the study takes A, which rejects 17.6 dB to 23.6 dB, within 0.4 dB of gm1 / (2 pi f Cc) at every corner (``make study-ota``). Listed as hoist:miss:psrr_plain_miller until the psrr bench of the OTA meets 40 dB at 1 MHz.

Findings of the review of the OTA section
-----------------------------------------

The rewritten OTA section went to one more reader, who simulated a stand-in at four times the gate area of the pair and the mirror. Those runs are the review's and are not kept here. Each row is covered in full once the OTA and its benches exist. Until then the stand-ins of the OTA topology study cover what they can, and each row says what is still open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - The OTA's broadband noise held on Cs when phi2 opens was not counted. The review measured 165 uV across Cs at tt and 196 uV at ff_hot, which reach the input like kT/C and bring the converter to 26.8 uV at tt and 30.9 uV at ff_hot at N = 128, against 21.1 uV at 14 bits.
     - high
     - The noise bench prints vn_sampled_uv, and the loop model weights it like kT/C. The OTA study compares Cs of 0.5 pF and 1.0 pF.
     - The loop model's weighting of a sampled term, checked by the test test_converter_total_of_the_second_review against the review's 26.8 uV and 13.66 bits. The OTA topology study prints vn_sampled_uv with the switches' own noise left out, 101 uV at tt and 127 uV at ff_hot for the chosen A with Cs of 1.0 pF, and weights it like kT/C in its converter total. Cs of 0.5 pF gives 23.1 uV at ff_hot and Cs of 1.0 pF 20.3 uV (``make study-ota``). The noise bench of the OTA is not written yet (hoist:block:ota).
   * - R14
     - The noise budget held only at 27 C. kT/C at 125 C is 15.1 uV at N = 128, which leaves the OTA 14.8 uV, not 16 uV.
     - medium
     - The budget is closed at the hot corners, and the white part is lowered with gm1.
     - The loop model's kT/C at 125 C, 15.1 uV at N = 128 (``python -m hoist.loop``). The OTA topology study closes the budget at ff_hot and ss_hot, with kT/C on the measured Cs at the corner's temperature, and chooses by the total at 125 C (``make study-ota``). The noise bench at every corner is not written yet (hoist:block:ota).
   * - R15
     - Four times the gate area moves the mirror pole from about 109 MHz to 28 MHz, and the reset network then has 51.3 to 54.0 deg with Cc = 1 pF.
     - medium
     - Cc is redone at the final area, with the mirror pole and the reset network in the budget.
     - The OTA topology study's loop-gain probe in the reset, hold and integration networks, at the final gate area of its stand-ins. For A, 14 units of Cc (1.75 pF at tt) with a replica-biased nulling nfet give a least margin of 57.5 deg at ff_cold and 59.5 deg at ss_cold, both in the reset network, and its slowest step settles in 336 ns at ss_hot (``make study-ota``). The loop bench of the OTA is not written yet (accumulator:spec:phase_margin), nor is tail_quarter (hoist:fault:tail_quarter).
   * - R16
     - Topology C's cascode needs its own 15 uA, which costs headroom through the mirror or noise through sinks at its source.
     - medium
     - The OTA study prints C's headroom and noise with the current path in place before C can be chosen.
     - The OTA topology study draws C with its cascode current path in full and prints cascode_margin_v and its noise. Its pair and output-side cascode keep 0.090 V and 0.115 V of margin at ss_cold with the output at 1.5 V, but the pair reads -0.010 V at ff_cold, and C's sinks and mirror current take its converter noise to 30.7 uV at ff_hot, against A's 20.3 uV (``make study-ota``). C is not chosen.
