Behavioural model of the accumulator
====================================

models/accumulator.va is a behavioural model of the first accumulator in Verilog-A. You use it where the transistor level costs too much, such as a whole conversion of the ramp converter. Its transient runs several hundred times faster a simulated microsecond than the transistor level's on its extraction (see Results and Conversion). It has the cell's 17 pins in the order of the accumulator's subcircuit, and each corner of the specification has a card, models/accumulator_CORNER.spice, that a generator writes from the bench logs of one sign-off run.

Design
------

The model holds the accumulator's own network and a macromodel of its OTA.

- Cs and Cf are capacitors at the corner's measured values and ratio. A capacitor from the bottom plate of Cs to the virtual ground carries the coupling that the wiring of cap_array_l adds, and a capacitor from the virtual ground to vss carries the OTA's input capacitance and the switches' junctions.
- Each switch is a conductance that its phase less its complement turns on through a tanh, with 1 fS when it is off. Its on-conductance depends on the mean level of its two terminals. It is linear in conductance between the resistance at 0.3 V, the worst resistance at its level and the resistance at 1.5 V, and flat beyond them. The four signal switches take the figures of tgate_l, and the reset switch those of tgate_long.
- The OTA is a two-stage Miller amplifier. The first stage is a transconductance gm1 with a tanh limit at the drawn tail current into the node of the second stage's gate, with its own resistance and capacitance C1. Cc joins that node to the output. The second stage is a transconductance gm2 with a tanh limit at the drawn sink current into the output, with its own resistance, and with clamps 0.1 V inside each rail. The output node is loaded by the model's Cf and Cs and by whatever you connect, so the second pole moves with the load and the feedback factor of each phase as it does at the transistor level.
- The gain falls away from 0.9 V in the first stage's resistance, by the span that the swing bench's least gain gives.
- ibias is the gate line of the OTA's NMOS sinks. It draws the bias current at its rest level through a conductance and holds a capacitance. A coupling capacitor joins it to the output, and the sinks' current follows its deviation twelve times over, the ratio of the drawn sink and diode. A full-scale step couples charge into the line, and the line then recovers with a time constant of 36 ns to 48 ns. The output follows with a tail of 30 uV to 320 uV after its main settling, and that tail sets settle_ns at every corner but ss_hot in the sign-off run of commit 46676fe.
- A current into the virtual ground, a parabola through its values at 0.3 V, 0.9 V and 1.5 V of the output, gives the droop. Charge that the falling edges of phi1 and rst leave on the top plate and the virtual ground gives the injection and the reset shift. An offset at the OTA's input gives the reset level.
- vdd draws the measured supply current less the bias current.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - pin
     - use
   * - vdd, vss
     - supply and ground, vdd drawing the supply current
   * - ibias
     - the bias line, which takes 5 uA at its rest level
   * - vin, vdac, vcm
     - the sampled input, the DAC level and the virtual ground's reference
   * - out
     - the accumulator's output
   * - phi1, phi1_b, phi2, phi2_b, phi1d, phi1d_b, phi2d, phi2d_b, rst, rst_b
     - the phases and their complements, from 0 V to vdd

Using the model
---------------

``make model`` compiles the model with OpenVAF into build/model/accumulator.osdi and fails when openvaf is missing or refuses the model. In your deck you load the compiled model in a control block, wrap the module in a subcircuit with the cell's name and take the card of your corner.

.. code-block:: spice

   .include models/accumulator_tt.spice
   .subckt accumulator vdd vss ibias vin vdac vcm out phi1 phi1_b phi2 phi2_b phi1d phi1d_b phi2d phi2d_b rst rst_b
   naccumulator vdd vss ibias vin vdac vcm out phi1 phi1_b phi2 phi2_b phi1d phi1d_b phi2d phi2d_b rst rst_b accumulator_model
   .ends
   .control
   pre_osdi build/model/accumulator.osdi
   .endc

The instance of a Verilog-A module takes a name that starts with N. studies/model_settle/settle.sp runs the settle bench of the accumulator unchanged in this way.

OpenVAF refused ``small`` as a module name, ``limexp`` inside an analog function and a function body of several statements without begin and end. The model uses contributions, ddt and analog functions only.

Cards
-----

``make model-cards`` runs ``python -m hoist.model_cards`` on the last accumulator sign-off, build/signoff/accumulator, and writes one card a corner into build/model/cards. Each card's first line names the generator, the run folder and the commit of the run. ``make model-cards CARDS=models COMMIT=HASH`` writes the committed cards. The committed cards come from the sign-off run of commit 46676fe, whose OTA had its nulling nfet at 16/1. On the sign-off run of commit 2d58c53, with the nulling nfet at 12/1, the generator refuses ss_hot. There the output's late tail reads +0.46 uV against the bias line's -17.16 uV, since the OTA's own slower settling cancels the line's tail, and the model's line cannot follow. The miss is listed as hoist:miss:model_line_ss_hot, and until it is mended CI runs none of the model's stages that need the cards. ``make model-cards-check`` fails where a committed card differs from the one just written by more than 1e-4 of a value, so a change of the design that moves a card fails CI until you write the cards again.

The generator reads the logs of the settle, ac, loop, swing, noise and switch benches at every corner, since values.csv holds only the figures of the specification's rows. It fails on a missing corner, a missing figure or one that is not a finite number.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - parameter
     - source
   * - feedback_capacitance, compensation_capacitance
     - 16 units of 125 fF each, times the MiM factor, which is cs_pf of the noise bench over the 1 pF drawn
   * - sampling_capacitance
     - Cf times a1 with a1_err_pct of the settle bench, less the bottom plate's coupling and plus the finite gain's loss over the two full-scale steps
   * - bottom_coupling, input_offset
     - held_low_v and held_high_v of the settle bench, less what a1, the injection and the droop give them
   * - top_coupling, reset_coupling
     - inject_uv and reset_shift_uv of the settle bench, each less the droop over its reads
   * - leakage_low, leakage_middle, leakage_high
     - droop_low_uv_us, droop_mid_uv_us and droop_high_uv_us of the settle bench, times Cf
   * - dc_gain
     - gain_db of the ac bench
   * - gain_span
     - gain_min_db and gain_min_level_v of the swing bench
   * - current_limit, output_current, sink_ratio, bias_current
     - the drawn tail, sink and diode fed by the 5 uA bias, 15 uA, 60 uA and a ratio of 12
   * - transconductance, output_transconductance, stage_capacitance, input_capacitance
     - fitted to pm_reset_deg, pm_hold_deg, ugf_mhz and crossover_hold_mhz of the loop bench (see The loop fit)
   * - output_gain
     - 37.8 dB, the second stage's own gain at tt in the OTA's operating point (``make study-ota-point``), since no bench splits the gain by stage
   * - bias_level
     - bias_v of the settle bench
   * - line_time
     - 100 ns over the log of line_early_uv over line_late_uv of the settle bench
   * - line_capacitance, line_coupling
     - line_area_uv_us of the settle bench gives the coupling's share of the line, and tail_late_uv over line_late_uv gives the sinks' transconductance (see The bias line)
   * - switch_low, switch_worst, switch_worst_level, switch_high
     - ron_low_ohm, ron_max_ohm, vin_worst_v and ron_high_ohm of the switch bench on tgate_l
   * - reset_low, reset_worst, reset_worst_level, reset_high
     - the same on tgate_long
   * - supply_current
     - idd_ua of the settle bench less the 5 uA bias

The accumulator's sign-off runs the library's switch benches on its own tgate_l and tgate_long, each with a row of its own, so that the cards come from one run. switch_ron holds tgate_l to the 20 kOhm of the library's tgate_ron row, and reset_ron holds tgate_long to 46 kOhm, at which 9.2 time constants with Cf of 2.3 pF at high MiM still fit in the 990 ns that rst is high.

The loop fit
------------

The generator starts from gm1 of 2 pi ugf_mhz Cc, gm2 of 0.8 mS, C1 of 0.35 pF and an input capacitance of 0.8 pF, and keeps each within a factor of 2 (gm1) or 4 (the others) of its start. hoist/macromodel.py solves the model's reset, hold and integration networks at 0.9 V with the loop bench's probe, load and reading, at 20 points a decade from 1 kHz to 1 GHz with each crossover found exactly. The fit meets the reset and hold networks only. The integration network's bench holds its output only through a 10 GOhm path, which leaves it at 0.26 V at tt and 1.55 V at the hot corners, past the ends of the range. A trial fit to all three networks, whose runs are not kept, took the input capacitance to 2.1 pF at ss_hot against 1.2 pF or less at tt, ff_cold and ff_hot, and the model then settled about 110 ns late at ss_hot.

The misses below are those of ``make model-cards`` on the sign-off run of commit 46676fe.

.. list-table::
   :header-rows: 1

   * - corner
     - pm_reset_deg
     - pm_hold_deg
     - ugf_mhz
     - crossover_hold_mhz
     - gm1
     - gm2
     - input capacitance
   * - tt
     - +0.99 deg
     - -1.55 deg
     - +0.39 %
     - -0.37 %
     - 167.1 uS
     - 1.309 mS
     - 1.001 pF
   * - ss_cold
     - +2.99 deg
     - -3.28 deg
     - +2.76 %
     - -2.89 %
     - 142.9 uS
     - 1.042 mS
     - 0.200 pF
   * - ss_hot
     - +0.81 deg
     - -1.26 deg
     - +0.19 %
     - -0.18 %
     - 137.1 uS
     - 1.947 mS
     - 1.049 pF
   * - ff_cold
     - +0.71 deg
     - -1.17 deg
     - +0.33 %
     - -0.32 %
     - 202.0 uS
     - 1.364 mS
     - 1.037 pF
   * - ff_hot
     - +1.26 deg
     - -2.23 deg
     - +0.32 %
     - -0.31 %
     - 145.4 uS
     - 1.894 mS
     - 1.097 pF

C1 ends at its upper bound of 1.4 pF at every corner, four times the OTA's 0.35 pF, and the input capacitance at its lower bound at ss_cold. The OTA's nulling resistor puts a zero in the left half plane, and its mirror adds a pole near 35 MHz with a zero at twice that. The macromodel has neither, so it cannot part the reset and hold margins as far as the bench does, and a larger C1 is the nearest it comes. C1 in the cards is therefore the fit's value and not the OTA's. At ss_cold the switches near mid-scale have 14.6 kOhm and 29.6 kOhm, and the fit misses most there.

tests/test_macromodel.py holds the small-signal networks to ngspice's ac runs of the same networks with the loop bench's probe and reading, within 0.5 % and 0.2 deg, and to the hand crossover gm1 / 2 pi Cc of a single-pole case within 2 %.

The bias line
-------------

The settle bench reads ibias after step 1, the first -1.2 V step from 0.9 V. It recovers as exp(-t / tau) between its reads 300 ns and 400 ns into the step, which gives tau. For a line of capacitance C with a coupling capacitor Cg to the output, the area under its deviation is Cg / (C + Cg) times tau times the output's move, whatever the path of the move, which gives the coupling's share. The output's tail over the line's deviation at 400 ns equals the sinks' transconductance times the model's own impedance at out, with the switches at the levels of step 1, at the complex frequency -1 / tau. The generator solves that impedance and takes the sinks' transconductance from it, and the line's conductance is a twelfth of it.

.. list-table::
   :header-rows: 1

   * - corner
     - tau
     - coupling
     - line
     - sinks' transconductance
   * - tt
     - 40.0 ns
     - 45.7 fF
     - 3.47 pF
     - 1.055 mS
   * - ss_cold
     - 36.4 ns
     - 26.1 fF
     - 2.13 pF
     - 0.710 mS
   * - ss_hot
     - 48.4 ns
     - 52.2 fF
     - 3.96 pF
     - 0.996 mS
   * - ff_cold
     - 36.2 ns
     - 38.6 fF
     - 3.06 pF
     - 1.025 mS
   * - ff_hot
     - 45.0 ns
     - 94.1 fF
     - 6.57 pF
     - 1.777 mS

The settle run of the model at tt in tests/test_model_cards.py returns the line's time constant within 1 %, its area within 1 % and the tail over the line within 1.5 % of the bench's. Its late deviation reads 1.83 uV against 2.35 uV, since the transistor level's line also takes an early kick of the other sign as the step starts, which the model leaves out.

Results
-------

``make study-model-settle`` runs the settle bench unchanged on the model at the five corners with the cards in build/model/cards, and ``make model-compare`` holds each figure to the transistor level's in the same sign-off run with these tolerances. settle_ns may differ by 15 %, a1_err_pct by 0.02 percentage points, each droop by 5 uV/us, inject_uv by 20 % and held_low_v and held_high_v by 2 mV. The comparison fails on a missing corner or a garbled figure. The figures below come from the sign-off run of commit 46676fe and the model's runs on the cards written from it, all with ``signoff run`` at six cores on a clean clone. The table below comes from the cards and the sign-off run of commit 46676fe, with the nulling nfet at 16/1. The model has not been compared with the present design, whose cards the generator refuses at ss_hot.

.. list-table::
   :header-rows: 1

   * - corner
     - settle_ns, transistor level
     - settle_ns, model
     - a1_err_pct, transistor level
     - a1_err_pct, model
     - largest droop difference
     - largest held difference
     - inject_uv difference
   * - tt
     - 287.4 ns
     - 281.5 ns
     - -0.2512 %
     - -0.2512 %
     - 0.02 uV/us
     - 0.05 mV
     - 0.00 %
   * - ss_cold
     - 268.3 ns
     - 268.7 ns
     - -0.2263 %
     - -0.2261 %
     - 0.01 uV/us
     - 0.07 mV
     - -0.02 %
   * - ss_hot
     - 299.1 ns
     - 282.7 ns
     - -0.2222 %
     - -0.2231 %
     - 0.49 uV/us
     - 0.16 mV
     - -0.06 %
   * - ff_cold
     - 241.4 ns
     - 235.8 ns
     - -0.2872 %
     - -0.2873 %
     - 0.00 uV/us
     - 0.04 mV
     - 0.00 %
   * - ff_hot
     - 317.4 ns
     - 315.1 ns
     - -0.2721 %
     - -0.2725 %
     - 0.19 uV/us
     - 0.09 mV
     - -0.04 %

The worst figure is settle_ns at ss_hot, 16.4 ns short of the transistor level, 36.5 % of its tolerance. Each corner's transient on the model took 0.13 s to 0.15 s for the bench's 13.63 us, against 17 s to 20 s a simulated microsecond on the extraction (see Conversion).

Conversion
----------

``make model-conversion`` runs studies/model_conversion, a first-order incremental conversion of 128 cycles after a reset cycle, on the model at tt and ff_hot. An ideal comparator reads out against vcm while phi1 is high, an ideal latch holds its decision from the fall of phi1, and a behavioural source sets vdac to 1.5 V or 0.3 V for the phi2 of the same cycle. These ideal elements are in the study's deck only. Each code is the count of cycles whose DAC level was 1.5 V. ``python -m hoist.model_conversion`` runs hoist.loop's first-order scheme with a leaky first accumulator built from the same corner's settle and ac figures and fails where a code differs by more than one. The figures of this section come from the cards and the sign-off run of commit 46676fe.

.. list-table::
   :header-rows: 1

   * - input
     - tt, loop model
     - tt, model
     - ff_hot, loop model
     - ff_hot, model
   * - 0.4317 V
     - 15
     - 15
     - 15
     - 15
   * - 0.7129 V
     - 44
     - 44
     - 44
     - 44
   * - 0.9283 V
     - 67
     - 67
     - 67
     - 67
   * - 1.1246 V
     - 88
     - 88
     - 88
     - 88
   * - 1.3691 V
     - 114
     - 114
     - 114
     - 114

The five inputs run in one transient of 129 us, which took 3.70 s at tt and 3.41 s at ff_hot, 0.029 s and 0.026 s a simulated microsecond. The settle bench on the extraction took 20.0 s and 17.3 s a simulated microsecond in the sign-off run of commit 46676fe, with six runs on the machine at once. The ideal loop's codes are 14, 44, 67, 88 and 114. The reset shift moves the first to 15. At the comparator's read the bottom plate's move from vdac to vin has coupled up to 6.8 mV onto out, bottom_coupling over Cf of the tt card times 1.2 V, which the loop model leaves out, and the loop model also starts from the reset level without the OTA's offset. Neither moved a code here.

What the model leaves out
-------------------------

The model carries no noise, no mismatch and no supply rejection, since vdd only draws a fixed current. Its offset is the reset level of the sign-off run, not a statistical one. It has no nulling resistor and no mirror pole (see The loop fit), its output stage limits its current equally both ways at the sink's 60 uA, and its bias line takes charge from the output alone. Only the falling edges of phi1 and rst inject charge. The droop is a parabola through its three levels, and the switch leaks 1 fS when it is off.

Open items
----------

The loop fit leaves out the integration network until the loop bench holds its output near 0.9 V. When it does, you write the cards again, and the fit can meet all three networks.
