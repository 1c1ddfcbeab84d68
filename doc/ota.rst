OTA
===

The OTA of the first accumulator is a two-stage Miller amplifier, topology A of the OTA topology study. An NMOS input pair drives a PMOS mirror, a PMOS common-source stage drives the output, and Cc returns from the output to the gate of that stage through a nulling nfet. The gate of the nulling nfet comes from a replica of the second stage, so that its resistance follows 1/gm6 over the corners. One NMOS diode fed by 5 uA at ibias is the root of every NMOS current. The OTA works in the integration stage with Cs of 1.0 pF and Cf of 2.0 pF (cap_array_l), the choice of the topology study.

The cell is the netlist ota, written by ``python -m hoist.build`` into build/spice/ota.spice from hoist/blocks/ota.py and hoist/templates/ota.spice.j2. Its layout is not drawn yet, so every row below is held on the schematic.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - port
     - direction
     - use
   * - vdd, vss
     - supply
     - analog rail and ground
   * - ibias
     - input
     - 5 uA reference current, sunk by the diode xmb
   * - inp, inn
     - analog
     - non-inverting and inverting inputs
   * - out
     - analog
     - output, built to drive the 1 pF load and Cf

Circuit
-------

The input pair is the library cell diffpair_xl, 24 fingers of 5/2 um a side in three rows. Its load is the library cell mirror_p_s, four fingers of 5/2 um a side. The other devices are single kit devices, drawn later as matched rows. The currents are from the operating point at tt (see Operating point).

.. list-table::
   :header-rows: 1
   :widths: 16 22 14 48

   * - device
     - kind and size (um)
     - current at tt
     - use
   * - xmb
     - nfet 4/2
     - 5 uA
     - bias diode on ibias
   * - xpair
     - diffpair_xl, 120/2 a side
     - 8.0 uA a side
     - input pair, inn on the diode side of the mirror
   * - xload
     - mirror_p_s, 20/2 a side
     - 8.0 uA a side
     - first-stage load
   * - xm5
     - nfet 12/2
     - 16.0 uA
     - tail, 1:3 from xmb
   * - xm6
     - pfet 64/0.5
     - 67.9 uA
     - second stage
   * - xm7
     - nfet 48/2
     - 67.9 uA
     - second-stage sink, 1:12 from xmb
   * - xmc
     - nfet 15/15
     - none
     - gate capacitance on the bias line
   * - xmz
     - nfet 16/1
     - none
     - nulling device in series with Cc
   * - xmp, xmq, xmg
     - pfet 8/1, nfet 4/2, pfet 8/1
     - 5 uA a branch
     - a pfet level that feeds 5 uA into the replica's nfet diode
   * - xm6r, xms, xmr
     - pfet 8/0.5, nfet 10/2, nfet 4/1
     - 7.5 uA and 5 uA
     - replica of the second stage at 1/8 of its width and current, with the nfet diode that sets the gate of xmz
   * - Cc
     - 16 MiM units of 7.75 by 7.75
     - none
     - 2.0 pF at tt, top plates on xmz

The gate of xmz sits one nfet diode above the replica of the second stage's gate level, so xmz sees the overdrive of the diode xmr at every corner, and its resistance moves with 1/gm6. The gate capacitance xmc holds the bias line, which keeps the bias diode's noise out of the sink, whose current is twelve times the diode's. It has no series resistor, because the topology study found that a filtered bias line recovers slowly after each output step.

The tail carries 15 uA and the second stage 60 uA by design. The tail and sink read 16.0 uA and 67.9 uA at tt, because their drains sit at 0.30 V and 0.90 V against the diode's 0.70 V.

Operating point
---------------

You print the operating point with ``make study-ota-point``, which runs studies/ota_point at the five corners on the netlist of ota. The OTA is held in open loop at an output of 0.9 V by a servo through 1 GH and 1 F, with the 1 pF load, as in the ac bench. The pair and the load are read as half the totals of their fingers, the dummies being off. Each margin is Vds less Vdsat, the least over the conducting fingers for the pair and the load. C1 is the capacitance of the first-stage output with the output held by 1 F, less Cc measured alone. The mirror's capacitance is that of its diode node with both the output and the first-stage output held. Every figure in this section comes from that run.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - pair current a side (uA)
     - 7.99
     - 8.12
     - 8.03
     - 7.87
     - 7.81
   * - gm1 (uS)
     - 186.9
     - 230.1
     - 146.3
     - 223.8
     - 142.8
   * - gm1/Id of the pair (1/V)
     - 23.4
     - 28.3
     - 18.2
     - 28.4
     - 18.3
   * - gm of the load (uS)
     - 91.1
     - 107.9
     - 75.6
     - 107.2
     - 75.0
   * - second-stage current (uA)
     - 67.9
     - 70.7
     - 67.8
     - 67.3
     - 65.0
   * - gm6 (uS)
     - 875.6
     - 1058
     - 726.6
     - 1039
     - 715.1
   * - gm6/Id (1/V)
     - 12.9
     - 15.0
     - 10.7
     - 15.4
     - 11.0
   * - tail current (uA)
     - 16.0
     - 16.3
     - 16.1
     - 15.8
     - 15.6
   * - pair margin (V)
     - 0.291
     - 0.169
     - 0.258
     - 0.347
     - 0.437
   * - tail margin (V)
     - 0.156
     - 0.121
     - 0.168
     - 0.153
     - 0.201
   * - second-stage margin (V)
     - 0.772
     - 0.695
     - 0.659
     - 0.879
     - 0.845
   * - sink margin (V)
     - 0.761
     - 0.788
     - 0.720
     - 0.791
     - 0.724
   * - Rz of xmz (kOhm)
     - 3.24
     - 2.51
     - 4.38
     - 2.64
     - 5.02
   * - 1/gm6 (kOhm)
     - 1.14
     - 0.95
     - 1.38
     - 0.96
     - 1.40
   * - C1 (pF)
     - 0.345
     - 0.374
     - 0.326
     - 0.357
     - 0.316
   * - mirror node (pF)
     - 0.393
     - 0.433
     - 0.381
     - 0.402
     - 0.366
   * - Cc (pF)
     - 1.997
     - 2.281
     - 2.281
     - 1.735
     - 1.735
   * - supply current with ibias (uA)
     - 107.6
     - 110.7
     - 107.7
     - 106.8
     - 104.3

At 0.9 V every device keeps at least 0.12 V of margin, the tail at ss_cold being the least. The swing bench covers the ends of the output range, where the margins of the second stage and the sink shrink. Rz stays between 2.65 and 3.59 times 1/gm6 over the corners, where a gate on vdd gave a spread of 4.2 times in the topology study.

Hand figures
------------

Each hand figure below uses the simulated small-signal values of the same run. The stage gains are gm over the sum of the output conductances. The dominant pole is 1 / (2 pi R1 A2 Cc), with R1 the first stage's output resistance and A2 the simulated second-stage gain. The unity-gain frequency is gm1 / (2 pi Cc). The second pole is gm6 Cc / (2 pi (C1 Cc + C1 CL + Cc CL)) with CL of 1 pF. Rz larger than 1/gm6 puts the nulling zero in the left half plane at 1 / (2 pi Cc (Rz - 1/gm6)), and Rz adds a pole near 1 / (2 pi Rz C1). The mirror gives a pole at its gm over its node capacitance and a zero at twice that. The hand phase at the unity-gain frequency adds all of these to -90 deg.

.. list-table::
   :header-rows: 1

   * - figure
     - tt hand
     - tt run
     - ss_hot hand
     - ss_hot run
     - ff_cold hand
     - ff_cold run
   * - first-stage gain (dB)
     - 41.7
     - 42.0
     - 40.9
     - 41.2
     - 42.1
     - 42.2
   * - second-stage gain (dB)
     - 38.0
     - 38.0
     - 37.3
     - 37.3
     - 38.5
     - 38.5
   * - open-loop gain (dB)
     - 79.8
     - 80.0
     - 78.1
     - 78.5
     - 80.6
     - 80.7
   * - dominant pole (kHz)
     - 1.53
     - 1.45
     - 1.27
     - 1.18
     - 1.93
     - 1.84
   * - unity-gain frequency (MHz)
     - 14.9
     - 14.9
     - 10.2
     - 10.6
     - 20.5
     - 20.1
   * - second pole (MHz)
     - 91.9
     - 
     - 78.7
     - 
     - 105.8
     - 
   * - nulling zero (MHz)
     - 38.1
     - 
     - 23.3
     - 
     - 54.6
     - 
   * - pole of Rz and C1 (MHz)
     - 142.7
     - 
     - 111.6
     - 
     - 168.5
     - 
   * - mirror pole (MHz)
     - 36.9
     - 
     - 31.6
     - 
     - 42.4
     - 
   * - open-loop phase at unity gain (deg)
     - -94.4
     - -100.2
     - -87.6
     - -92.3
     - -99.4
     - -106.5
   * - slew rate, tail current over Cc (V/us)
     - 8.0
     - 
     - 7.0
     - 
     - 9.1
     - 

The run does not separate the poles and the zero, so they are compared through the phase at the unity-gain frequency, which the hand sum puts 4.7 to 7.1 deg above the run. The tests in tests/test_ota.py hold the stage gains within 0.5 dB, the dominant pole within 10 %, the unity-gain frequency within 5 % and the phase within 8 deg at tt. ss_hot is the corner of the least gain and ff_cold that of the least phase margin.

Benches
-------

Six benches measure the OTA. ``python -m hoist.build`` renders them from benches/ into build/benches, and ``signoff run signoff/accumulator.toml`` runs each at the five corners. Every bench feeds 5 uA into ibias, loads the output with 1 pF, sets the input at 0.9 V and takes vdd from the corner. Each phase of a switch in a network is tied to vdd or to ground.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - bench
     - how it measures
   * - ac
     - open-loop gain at 1 Hz with the output held at 0.9 V by a servo through 1 GH and 1 F, gain_db
   * - swing
     - the same gain with the output moved from 0.3 V to 1.5 V in 0.1 V steps by a source in the servo, gain_min_db and the level where it falls, gain_min_level_v
   * - loop
     - loop gain by voltage and then current injection at the OTA output (Tian) in the reset, hold and integration networks, each built with the OTA, five tgate_l switches and cap_array_l. The phase margin is read at the first 0 dB crossing, pm_deg is the least of the three, ugf_mhz is the crossing in reset and crossover_integrate_mhz that in integration. A 10 GOhm path across Cf sets the level of the virtual ground in hold and integration. If any crossing is not found the bench prints no figure
   * - offset
     - output less input of the unity-gain follower, 40 mismatch seeds at tt, vos_mv
   * - psrr
     - the follower with 1 V of AC on its supply, psrr_1mhz_db and psrr_100khz_db
   * - noise
     - input-referred noise of the follower from 1 Hz to 500 kHz (vn_in_uv), 4 kHz (vn_4k_uv) and 8 kHz (vn_8k_uv), and the noise across Cs in the integration network from 10 kHz to 2 GHz (vn_sampled_uv). It also prints Cs at the corner (cs_pf) and the temperature, which the resolution report reads

The noise bench integrates one noise sweep to the exact end of each band, because an ngspice noise sweep stops at the last point of its grid below the stop frequency, which was 478.6 kHz for 500 kHz. vn_sampled_uv keeps the noise of the switches, less only the 10 GOhm path, since the extracted switches of a sign-off run have no fixed device names. The switches' share counts a second time what the kT/C term of the converter already holds, so the resolution below is conservative. In the OTA topology study the switches gave 33 to 44 uV across Cs with topology A and Cs of 1.0 pF.

The benches' own tests run them against stand-ins of known figures (tests/test_ota_benches.py). They hold the gain of a transconductor into a resistor to 0.05 dB, find the least gain at either end of the range, find the reset and then the integration network as the least margin, read an offset of either sign, read 40 dB and 39.8 dB of supply rejection, and read a resistor's noise within 2 %. A missing or unreadable OTA makes the loop bench print no margin.

Results
-------

Every figure of this section comes from ``signoff run signoff/accumulator.toml``, whose last line read SIGNOFF OPEN, with the OTA on its schematic and tgate_l and cap_array_l on their RC extraction. The rows dc_gain, phase_margin and swing_gain are met at all five corners. They stay open in signoff/pending until the layout is drawn and the rows hold on its extraction.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - gain_db (dB)
     - at least 66
     - 80.0
     - 79.4
     - 78.5
     - 80.7
     - 79.4
   * - gain_min_db (dB)
     - at least 60
     - 75.5
     - 71.7
     - 66.6
     - 78.1
     - 74.4
   * - gain_min_level_v (V)
     - 
     - 1.5
     - 1.5
     - 1.5
     - 1.5
     - 0.3
   * - pm_reset_deg
     - 
     - 70.8
     - 69.2
     - 79.6
     - 64.2
     - 74.9
   * - pm_hold_deg
     - 
     - 80.1
     - 80.0
     - 83.1
     - 75.9
     - 80.8
   * - pm_integrate_deg
     - 
     - 82.5
     - 90.1
     - 84.1
     - 79.1
     - 82.2
   * - pm_deg
     - at least 55
     - 70.8
     - 69.2
     - 79.6
     - 64.2
     - 74.9
   * - ugf_mhz
     - 
     - 14.4
     - 11.7
     - 10.3
     - 19.3
     - 13.4
   * - crossover_integrate_mhz
     - 
     - 7.20
     - 9.14
     - 4.79
     - 9.46
     - 6.12
   * - psrr_1mhz_db
     - at least 40 (stretch)
     - 23.3
     - 23.9
     - 20.0
     - 26.0
     - 22.1
   * - psrr_100khz_db
     - 
     - 43.2
     - 43.8
     - 39.9
     - 46.0
     - 42.1
   * - vn_in_uv
     - at most 30 (stretch)
     - 17.8
     - 14.9
     - 22.2
     - 15.1
     - 22.4
   * - vn_4k_uv
     - at most 12.1 (stretch)
     - 8.01
     - 7.26
     - 9.24
     - 7.30
     - 9.28
   * - vn_8k_uv
     - 
     - 8.61
     - 7.79
     - 9.95
     - 7.83
     - 9.99
   * - vn_sampled_uv
     - 
     - 106.3
     - 60.4
     - 113.9
     - 95.9
     - 130.9
   * - cs_pf
     - 
     - 1.007
     - 1.149
     - 1.149
     - 0.876
     - 0.876

The offset over 40 seeds at tt has a mean of 0.51 mV and a sigma of 0.73 mV, so the stretch row offset reads -1.69 mV to 2.71 mV at three sigma about the mean, inside 5 mV.

The least phase margin, 64.2 deg at ff_cold, falls in the reset network, as the design review expected for the larger gate area. It sits inside the 60 to 65 deg that the architecture aims for. The least gain from 0.3 V to 1.5 V, 66.6 dB at ss_hot, is 6.6 dB above its row. The open-loop gain keeps 12.5 dB above its row.

The supply rejection misses the 40 dB stretch row by 14 to 20 dB at 1 MHz and stays listed as hoist:miss:psrr_plain_miller. The topology study explains it: Cc ties the output to the gate of a pfet whose source is vdd. The hand figure gm1 / (2 pi f Cc) gives 23.5 dB at tt with gm1 and Cc of the operating point, against 23.3 dB in the psrr bench.

Noise and the converter's resolution
------------------------------------

The stretch row noise_4k is the project's own. It holds vn_4k_uv at 12.1 uV, the share of the 21.1 uV of 14 bits that the OTA topology study left to the band of N = 128 at ff_hot, after its 11.5 uV of kT/C and 12.9 uV of sampled noise. The OTA reads 9.28 uV there.

``make resolution`` runs ``python -m hoist.loop.measured build/signoff/accumulator``, which reads cs_pf, the temperature, vn_4k_uv, vn_8k_uv and vn_sampled_uv from the noise bench of the last sign-off run at tt, ss_hot and ff_hot. It weights the kT/C of two samples on the measured Cs and the sampled noise by the second-order weighting of N cycles, adds the band of that N as it is, and combines the total with the quantization of equation (5) of "Digital Assisted High-Order Multi-Bit Analog to Digital Ramp Converters" with a 3-bit flash. The figures below come from that report on the run of the Results section.

.. list-table::
   :header-rows: 1

   * - corner
     - N
     - kT/C (uV)
     - sampled (uV)
     - band (uV)
     - total (uV)
     - bits of the noise
     - bits with equation (5)
   * - tt
     - 64
     - 13.04
     - 15.28
     - 8.61
     - 21.86
     - 13.95
     - 13.49
   * - tt
     - 128
     - 9.24
     - 10.83
     - 8.01
     - 16.33
     - 14.37
     - 14.30
   * - ss_hot
     - 64
     - 14.07
     - 16.38
     - 9.95
     - 23.77
     - 13.83
     - 13.42
   * - ss_hot
     - 128
     - 9.96
     - 11.60
     - 9.24
     - 17.87
     - 14.24
     - 14.18
   * - ff_hot
     - 64
     - 16.11
     - 18.82
     - 9.99
     - 26.71
     - 13.66
     - 13.32
   * - ff_hot
     - 128
     - 11.41
     - 13.34
     - 9.28
     - 19.85
     - 14.09
     - 14.04

The converter reaches 14 bits at N = 128 at every corner of the report, with 19.85 uV at ff_hot against the 21.1 uV of 14 bits. At N = 64 it reaches 13.3 bits at ff_hot. The tests of the report hold its total at N = 128 within 0.1 % of a hand calculation.

Settling in the integration stage
---------------------------------

The accumulator's settle bench is not written yet. To size the OTA for it, ``make study-ota-settle`` runs the settle deck of the OTA topology study on the netlist of ota at the five corners, with tgate_l and cap_array_l. It takes the worst of four integration steps of 0.6 V, each held 2 us, with a band of 60 uV about a line through the last 0.5 us. The band about a line, and the drift that it follows, are described in the OTA topology study.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - settle_ns
     - 190.7
     - 234.5
     - 285.2
     - 183.0
     - 220.8
   * - settle_flat_ns
     - 244.9
     - 245.6
     - 1153
     - 253.5
     - 1443
   * - droop_uv_per_us
     - 23.8
     - 17.6
     - 70.0
     - 31.4
     - 108.0

The slowest step takes 285 ns at ss_hot, 29 % inside the 400 ns of the settling row. The band about the end value alone still reads the drift of the integration stage at the hot corners, which stays listed as hoist:miss:virtual_ground_droop.

Planted fault
-------------

The fault miller_half (tests/faults/miller_half.patch) halves Cc to 8 units in the netlist. The sign-off run catches it with spec:phase_margin, whose least margin falls to 32.9 deg at ff_cold and stays at most 51.3 deg at every corner.

Sizing
------

The OTA was sized from topology A of the OTA topology study, which settled in 336 ns and had 57.5 deg of margin and 63.7 dB of least gain at its worst corners. The steps below were runs of ``studies/run.sh`` on copies of the topology study with edited OTAs at the five corners. These runs are not kept, and their figures are the worst of the corners.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - change
     - result
   * - a 15 uA tail and a 60 uA second stage at the same current densities
     - settle_ns 239 and pm_deg 63.0, but gain_min_db 64.1 at ss_hot and 20.6 uV of converter noise at ff_hot
   * - the second stage widened to 64/0.5
     - gain_min_db 67.3, converter 21.0 uV
   * - a 15/2 mirror in place of 11.25/3
     - pm_deg 69.4, but converter 21.4 uV, since the wider loop bandwidth samples more noise
   * - bias devices at L = 4
     - settle_ns 392, because the larger sink gate slows the bias line after each step
   * - a 120/2 pair
     - vn_4k_uv 8.8 uV and converter 20.0 uV, pm_deg 58.7 at ff_cold
   * - a 160/2 pair with a 15/3 mirror
     - converter 19.4 uV, but pm_deg 51.6 at ff_cold
   * - the nulling nfet at 12/1
     - pm_deg 65.8, but 12 % more sampled noise and 10 dB of gain margin at ff_hot
   * - 16 units of Cc with the 120/2 pair
     - pm_deg 63.7, settle_ns 297, converter 19.7 uV
   * - the library's mirror_p_s, 20/2, as the load
     - pm_deg 66.1, settle_ns 284, converter 20.1 uV and a systematic offset under 1 mV, the design above

The design spends 108 uA with ibias, against 200 uA. A smaller tail left settling within 16 % of its row, and the noise at 125 C sets the pair's area and Cc.
