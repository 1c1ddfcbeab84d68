Design review table
===================

This table follows each finding of the design review of the first accumulator, each case of the second review that held and each finding of the reviews of the OTA section, of the accumulator sections and of the budgets, to the fix that the design carries and the test or run that covers it. A row whose test is not written yet says so and names its row in signoff/pending.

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
     - Row tgate_ron, met at all five corners after extraction, worst 14565 ohm at ss_cold in ``signoff run signoff/primitives.toml``. Steps 6 and 7 of the settle bench pass vin and vdac at 0.9 V and 1.0 V. Its slowest step settles in 317.4 ns at ff_hot on the accumulator's RC extraction in ``signoff run signoff/accumulator.toml``, and in 325.8 ns at ss_hot on the schematic (``make settle-schematic``, at the bench's 1 ns maximum step).
   * - R2
     - A bench that clocks at a fixed 1.8 V while vdd is 1.71 V hides the weak switch by a factor of about 7.
     - high
     - Every bench drives its phases from vdd of the corner.
     - The tgate bench drives its gates from ``{vdd}``, and a test renders it and finds no fixed gate level. The six OTA benches take their supply from ``{vdd}`` and tie every phase of their networks to vdd or ground, and the test test_ota_bench_takes_every_level_from_the_corner_supply renders each and finds no fixed level. The settle bench drives every phase from ``{vdd}`` and prints nothing unless each phase swings from 0 V to the supply of the corner, which test_fixed_phase_level_prints_no_figure and test_phases_swing_from_ground_to_the_corner_supply hold.
   * - R3
     - Steps of +1.2 V then -1.2 V never reach 0.3 V and never end at mid-scale.
     - high
     - The settle sequence reaches both ends and adds mid-scale steps.
     - The settle bench's steps of -1.2, +1.2, +1.2, -1.2 and -1.2 V take the output to 0.3 V and 1.5 V, and two steps of 0.1 V with vin and vdac at 0.9 V and 1.0 V follow (test_sequence_reaches_both_ends_and_mid_scale). The rows settling and supply_current are met on the accumulator's RC extraction at the five corners in ``signoff run signoff/accumulator.toml``.
   * - R4
     - A settling band centred on the ideal value never closes, and one centred on the end of a normal phase caps the figure at 480 ns.
     - medium
     - Each measured phase is held for 1 us and the band is centred on a line fitted to its last 0.4 us.
     - The settle bench. Its stand-in tests return a known leakage slope within 2 % in both signs with the settling unchanged (test_known_leak_returns_its_slope), and settle a one-pole transconductor within 1.0 to 1.25 times its hand figure (test_one_pole_settles_near_its_hand_figure).
   * - R5
     - Phase margin budgeted without C1, the switches and the hold and reset networks was 52 deg in integration and 43 deg in hold.
     - high
     - A 10 uA tail, a nulling transistor from the start, and a loop bench over all three networks.
     - The loop bench of ``signoff run signoff/accumulator.toml`` probes the loop gain in the reset network with phi1 and with phi2 closed, the hold network and the integration network, built with the OTA, cap_array_l, tgate_l in the four switches of Cs and tgate_long across Cf as the reset switch, all on their RC extraction, and the 1 pF load. The OTA's replica-biased nulling nfet and 16 units of Cc give a least margin of 58.94 deg at ff_cold on the OTA's RC extraction, in the reset network with phi2 closed, and 63.46 deg on its schematic (``make ota-schematic``). The planted fault miller_half, which halves Cc in the layout and the netlist, is caught there at 25.4 deg on the extraction. The row phase_margin is met at all five corners.
   * - R6
     - A quarter-width tail still settled inside 400 ns with a 20 uA tail.
     - high
     - The OTA is sized for the least current that meets every row with about 30 % margin.
     - The OTA runs a 15 uA tail and 60 uA in its second stage by design, and the accumulator draws 97.8 uA with ibias at tt. Its slowest step in the settle bench takes 347.5 ns at ss_hot on the accumulator's extraction, 13 % inside 400 ns (``signoff run signoff/accumulator.toml``). A 10 uA tail left 16 % in the topology study (``make study-ota``). The fault tail_quarter is caught on the extraction in the same sign-off run at all five corners, where the settling reads 589.0 to 955.2 ns.
   * - R7
     - kT/C alone is 18.5 uV, but the OTA adds about 33 uV, so N = 64 gives about 13 bits.
     - medium
     - The plan states 13 bits at N = 64. R11 below shows that N = 128 alone is not enough either.
     - The loop model prints the resolution at N = 32, 64 and 128 with the kT/C of Cs at 27 C and 125 C (``python -m hoist.loop``). The noise bench of ``signoff run signoff/accumulator.toml`` measures the OTA at every corner, and ``make resolution`` reads its figures at tt, ss_hot and ff_hot. At ff_hot the converter reaches 13.32 bits at N = 64 and 14.04 bits at N = 128 on the OTA's RC extraction (the section Noise and the converter's resolution of OTA). The stretch row noise reads at most 22.9 uV from 1 Hz to 500 kHz, against 30 uV.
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
     - The reset switch is tgate_long, whose largest on-resistance of 29.6 kOhm at ss_cold gives 9.2 Ron Cf = 545 ns, inside the 990 ns that rst is high (``signoff sim signoff/primitives.toml tgate_long``). The settle bench prints reset_shift_uv, the shift at the release of rst, -5380 to +641 uV on the schematic in ``make settle-schematic`` and -6904 to -550 uV on the extraction in ``signoff run signoff/accumulator.toml``, and ``make converter`` counts it in the converter's offset. The bench starts from its operating point, so the residue of an earlier conversion is not measured.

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
     - The noise bench's vn_4k_uv, held by the project's stretch row noise_4k at 12.1 uV, the share of the band at ff_hot that the OTA topology study left. The OTA, with a 120/2 pair and a 20/2 mirror, reads 7.3 uV to 9.4 uV at the five corners on its RC extraction in ``signoff run signoff/accumulator.toml``, its compensation redone at that area (R15).
   * - R12
     - The plain Miller OTA rejects supply ripple by only 23.4 dB at 1 MHz in unity gain (43.4 dB at 100 kHz), against the 40 dB of the psrr row. Cc joins the output to the gate of a device whose source is vdd, and the first stage must supply the current that flows through it.
     - medium
     - Return Cc to a low-impedance node referred to ground, such as the source of an NMOS cascode in the first stage, and redo the headroom and phase-margin budgets for it. A sketch of this fix at the same currents, which is not kept here, found no setting of Cc and Rz with a stable loop gain, since its cascode's gm was no larger than gm1. The design must give the cascode about three times gm1 without raising the noise.
     - The OTA topology study compared A with C and took A for its noise (``make study-ota``). The psrr bench of the OTA reads 19.0 dB to 25.0 dB at 1 MHz over the five corners on its RC extraction in ``signoff run signoff/accumulator.toml``, and the hand figure gm1 / (2 pi f Cc) gives 22.6 dB at tt against 22.4 dB on the schematic (``make ota-schematic``). Listed as hoist:miss:psrr_plain_miller.

Findings of the review of the OTA section
-----------------------------------------

The rewritten OTA section went to one more reader, who simulated a stand-in at four times the gate area of the pair and the mirror. Those runs are the review's and are not kept here. The OTA and its benches now cover each row on the RC extraction of the OTA's layout.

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
     - The noise bench's vn_sampled_uv, the noise across Cs in the integration network from 10 kHz to 2 GHz with the switches' own noise kept, 104 uV at tt and 130 uV at ff_hot. ``make resolution`` weights it like kT/C, with the test test_total_at_128_cycles_matches_a_hand_calculation, and gives 19.82 uV at N = 128 at ff_hot, against 21.1 uV (``signoff run signoff/accumulator.toml``).
   * - R14
     - The noise budget held only at 27 C. kT/C at 125 C is 15.1 uV at N = 128, which leaves the OTA 14.8 uV, not 16 uV.
     - medium
     - The budget is closed at the hot corners, and the white part is lowered with gm1.
     - The noise bench runs at every corner, and the resolution report takes kT/C from the measured Cs at each corner's temperature. At ss_hot and ff_hot the converter totals 17.85 uV and 20.53 uV at N = 128, inside the 21.1 uV of 14 bits (``make resolution`` on ``signoff run signoff/accumulator.toml``). The tail current of 15 uA raises gm1 to 133.6 uS to 204.8 uS over the corners (``make study-ota-point``).
   * - R15
     - Four times the gate area moves the mirror pole from about 109 MHz to 28 MHz, and the reset network then has 51.3 to 54.0 deg with Cc = 1 pF.
     - medium
     - Cc is redone at the final area, with the mirror pole and the reset network in the budget.
     - The OTA's Cc is 16 units at the final gate area of a 120/2 pair and a 20/2 mirror. On the OTA's RC extraction the loop bench gives a least margin of 58.94 deg at ff_cold in the reset network with phi2 closed and 63.88 deg to 75.40 deg at the other corners (``signoff run signoff/accumulator.toml``), 3.27 to 5.06 deg below the schematic (``make ota-schematic``). The mirror pole lies at 28.0 to 38.5 MHz by hand at ss_hot, tt and ff_cold from the run of ``make study-ota-point``. tail_quarter is caught by the settle bench at all five corners (R6).
   * - R16
     - Topology C's cascode needs its own 15 uA, which costs headroom through the mirror or noise through sinks at its source.
     - medium
     - The OTA study prints C's headroom and noise with the current path in place before C can be chosen.
     - The OTA topology study draws C with its cascode current path in full and prints cascode_margin_v and its noise. Its pair and output-side cascode keep 0.090 V and 0.115 V of margin at ss_cold with the output at 1.5 V, but the pair reads -0.010 V at ff_cold, and C's sinks and mirror current take its converter noise to 30.7 uV at ff_hot, against A's 20.3 uV (``make study-ota``). C is not chosen, and the OTA is designed from A.

Findings of the review of the accumulator sections
--------------------------------------------------

After the OTA was laid out, the accumulator sections went to one more reader, who ran decks of the integration stage on the extracted ota, tgate_l and cap_array_l. Those runs are the review's and are not kept here. The settle bench and its tests now answer each finding on the accumulator's own RC extraction in the sign-off, and on its schematic in ``make settle-schematic``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - With tgate_l as the reset switch, the hold network at ff_hot drew 1.3 nA into the virtual ground with the output at 1.585 V (740 uV/us on Cf). The pfet's gate at vdd leaves it only 0.3 V of off drive when the output is high.
     - high
     - A low-leakage reset switch as a library cell, the settle band centred on a line fitted to the end of each held phase, and the loop model's cost of the remaining droop at N = 128.
     - The reset switch is tgate_long, whose open current at ff_hot is -0.87 pA to -0.28 pA over the output levels against -89.9 pA to +37.2 pA for tgate_l, on the extraction in ``make study-droop``. The stretch row tgate_long_leak reads at most 3.34 pA at ss_hot in ``signoff run signoff/primitives.toml``. The droop at 1.5 V and ff_hot on the schematic fell from -112.8 uV/us to -0.73 uV/us (``make settle-schematic``, before the schematic carried junctions). On the accumulator's extraction the junctions of the tgate_l top-plate switches still lift the output by 77.7 to 78.3 uV/us at ff_hot at every level (``signoff run signoff/accumulator.toml``), and on the schematic, whose netlists now give every device its drawn junctions, by 79.9 to 100.4 uV/us in ``make settle-schematic`` at the bench's 1 ns maximum step, and by 79.8 to 83.8 uV/us at 0.5 ns in ``make study-settle-step-schematic``. The guide Accumulator records the attempts. ``make converter`` gives an INL of at most 0.161 LSB of 14 bits at N = 128 on the extraction, and ``make converter-schematic`` at most 0.154 LSB on the schematic, within half an LSB at every corner. The reset network's least margin is 59.01 deg at ff_cold.
   * - R18
     - A transient of the integration stage on the extracted cells used 20.7 s of CPU a simulated microsecond at tt, and the planned benches would have added 30 to 43 min to CI on two cores.
     - high
     - Each measured phase is held 1 us with its line fitted to the last 0.4 us, the droop comes from the held phases of the settle bench, and each bench prints its run time.
     - The settle bench simulates 13.63 us and, at its 1 ns maximum step, took 18.9 to 46.0 s of transient time a corner on the schematic in ``make settle-schematic`` held to three cores, and 143.9 to 177.0 s on the accumulator's RC extraction in ``signoff run signoff/accumulator.toml``, with five corners on the machine at once (R21). The two-core CI time is in the README.
   * - R19
     - With vin = vdac = 0.9 V at tt the output moved 450 uV every cycle and a further 1.55 mV at the release of rst, so a single-step a1_err_pct read +0.095 % or -0.055 % by the step's sign.
     - medium
     - a1_err_pct from the difference of a +1.2 V and a -1.2 V step, and the bench prints inject_uv and reset_shift_uv for the loop model's offset.
     - The stand-in test test_constant_injection_cancels_in_the_gain_error. At tt on the schematic a1_err_pct reads -0.0198 % against -1/(A beta) = -0.0195 % (test_gain_error_is_one_over_a_beta). On the accumulator's extraction at tt, inject_uv reads 499.1 uV and reset_shift_uv -3204.9 uV (``signoff run signoff/accumulator.toml``). ``make converter`` turns the injection, the reset shift, the droop and the gain into the converter's offset, 10.8 to 17.1 LSB of 14 bits on the extraction, and ``make converter-schematic`` gives 7.6 to 18.8 LSB on the schematic. No row of the specification limits the offset.
   * - R20
     - A band of 0.01 % of a 50 mV mid-scale step is 5 uV, while the output moved 3.9 uV after four cycles between reltol 1e-3 and 1e-4.
     - medium
     - A band of 60 uV for every step, and tolerances stated in the deck.
     - The settle bench holds every step to 60 uV and states reltol = 1e-4 and its other tolerances (test_deck_states_its_tolerances_and_takes_no_fixed_level). Its stand-ins settle just inside and just past 400 ns (test_settling_either_side_of_the_row).

Findings of the review of the hand-over and the budgets
-------------------------------------------------------

After the accumulator was signed off on its extraction, one more reader went through the hand-over, the crossings and the budgets, and ran the settle bench at other time steps. The rows below answer the findings on the settle bench's step, the datasheet and the set-up. The findings of the same review on the crossings and the Verilog-A model are answered with those parts.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - On the accumulator's extraction the settle bench took 268 to 290 s a corner at a 0.5 ns maximum step, and CI took 50 to 58 minutes on two cores, since tail_quarter repeats the bench.
     - high
     - The settle bench runs at the longest maximum step that holds its figures at all five corners against those at 0.5 ns, which is 1 ns.
     - The comparison of every settle figure at 0.5, 1, 1.5 and 2 ns at the five corners in the guide Accumulator, section Maximum time step (``make study-settle-step``). At 1 ns settle_ns moves by at most 0.05 ns, the droop by at most 0.34 uV/us and inject_uv by at most 0.27 %, and a corner takes 159 to 179 s of transient time against 261 to 314 s at 0.5 ns. The two-core CI time, with the time of each stage, is in the README.
   * - R25
     - The first comparison of steps showed only droop_high, while droop_mid moved at every corner at 2 ns, by up to 1.89 uV/us at tt.
     - medium
     - A step is taken only where it holds settle_ns within 2 ns, every droop within 0.5 uV/us and inject_uv within 2 % of the figures at 0.5 ns at every corner.
     - The same comparison, which gives every figure of the bench. 1.5 ns moves droop_mid_uv_us by +0.77 uV/us at ff_cold and 2 ns by +1.47 uV/us at tt, so neither is taken. On the schematic the 1 ns step moves droop_mid_uv_us by up to +16.52 uV/us at ff_hot (``make study-settle-step-schematic``), which stays listed as hoist:miss:schematic_step.
   * - R26
     - The model's cards and the datasheet need figures that values.csv does not hold. It keeps one value a row and corner for the specification's rows and only the two 3-sigma bounds for offset, while the droop, a1 error, injection, ugf_mhz and the 40 offset seeds are only in the bench logs.
     - medium
     - The datasheet generator and the Verilog-A model's card generator each read the bench logs of one sign-off run folder, and each fails on a missing corner or figure. The card generator reads the settle, ac, loop, swing, noise and switch benches' logs. It takes the current limit from the drawn tail current, and it fits the second stage to the reset and hold networks of the loop bench.
     - The tests of the datasheet generator (tests/test_datasheet.py) on a small run folder in tests/cases, which fail on a row or corner missing from values.csv, a garbled number, a missing seed, sweep or settle waveform, and a waveform that disagrees with the figure its bench printed. The tests of the card generator (tests/test_model_cards.py) on the figure lines of a sign-off run in tests/cases/model_cards_run. A missing corner, a missing settle or switch figure, a garbled number, a bias line that does not recover and a switch whose end exceeds its worst each fail. The tests also check the currents, capacitors and line time constant by hand and the loop fit against the bench, and hold the card's bias line to a settle run of the model.
   * - R27
     - A plain ``python3 -m pip install -r requirements.txt`` with this machine's Debian Python prints externally-managed-environment, so the planned setup fails for a user whose python3 is the system's.
     - medium
     - ``make`` and ``make test`` create a virtual environment in build/venv with the python3 on PATH, install requirements.txt into it once and run every Python step from it.
     - ``env HOME= make test`` on a clean clone passed with the python3 that comes first on this machine's PATH, a Python 3.11 of its own build, and CI runs through the same environment. With /usr/bin first on PATH, whose python3 is Debian's 3.13, every test but one passed. That one matched an argparse message that 3.13 prints without quotes, and it now matches the message up to the list of choices and passes on 3.13 alone. The README gives the two commands.

Findings of the review of the benches' operating points and the model
---------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R31
     - No bench printed an operating point for the model's output stage. Cc read 1.997 pF at tt, 2.281 pF at ss_cold and 1.735 pF at ff_cold against 2 pF drawn, and a stand-in's settle_ns moved by 13 to 14 % between drawn and measured capacitors. A nulling resistor without the mirror pole made a stand-in 35 % slow.
     - medium
     - The model's OTA is a two-stage Miller macromodel without the nulling resistor. The card generator fits gm1, gm2, C1 and the input capacitance to the margins and crossovers of the loop bench's reset and hold networks, and scales Cc, Cs and Cf by the MiM factor of Cs in the noise bench.
     - tests/test_macromodel.py holds the fit's small-signal networks to ngspice's ac runs of the same networks and to the hand crossover gm1 / 2 pi Cc. tests/test_model_cards.py checks the capacitors by hand and the fit against the bench. ``make model-compare`` holds the model's settle figures to the transistor level's at the five corners, and CI runs it on its own sign-off (see the guide Behavioural model of the accumulator).
   * - R32
     - The loop bench left out reset with phi2 closed, 52.8 deg at ff_cold on the extraction.
     - high
     - The bench measures it, and xmz is 12/1.
     - pm_deg in ``signoff run signoff/accumulator.toml``, 58.94 deg at ff_cold.
