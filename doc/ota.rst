OTA
===

The OTA of the first accumulator is a two-stage Miller amplifier, topology A of the OTA topology study. An NMOS input pair drives a PMOS mirror, a PMOS common-source stage drives the output, and Cc returns from the output to the gate of that stage through a nulling nfet. The gate of the nulling nfet comes from a replica of the second stage, so that its resistance follows 1/gm6 over the corners. One NMOS diode fed by 5 uA at ibias is the root of every NMOS current. The OTA works in the integration stage with Cs of 1.0 pF and Cf of 2.0 pF (cap_array_l), the choice of the topology study.

The cell ota is drawn and written by ``python -m hoist.build`` from hoist/blocks/ota.py, the layout into build/gds/ota.gds and the netlist into build/spice/ota.spice through hoist/templates/ota.spice.j2. Every row below is held on the Magic RC extraction of that layout.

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

The input pair is the library cell diffpair_xl, 24 fingers of 5/2 um a side in three rows. Its load is the library cell mirror_p_s, four fingers of 5/2 um a side. Every other device is drawn as fingers of matched rows (see Layout), and the netlist writes it as one kit device at its drawn finger width with m for its finger count. Its ad, as, pd and ps are those of one finger, the drawn total of its fingers over m, since ngspice multiplies them by m. A finger of a matched row lies between two gates and takes half of the diffusion on each side, and the dummies at the row ends carry the end diffusions. The three fingers of the gate capacitor have no dummies, so its two end diffusions are shared out over its m = 3. The kit's models are binned by width, so a single device of the whole width would simulate in another bin than the fingers that the layout draws. The sizes in the table are the whole widths. The currents of the pair, the load, the tail, the second stage and the sink are from the operating point at tt (see Operating point), and those of the bias and replica branches are their design values, which the run reads only within the supply current.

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
     - 7.2 uA a side
     - input pair, inn on the diode side of the mirror
   * - xload
     - mirror_p_s, 20/2 a side
     - 7.2 uA a side
     - first-stage load
   * - xm5
     - nfet 12/2
     - 14.5 uA
     - tail, 1:3 from xmb
   * - xm6
     - pfet 64/0.5
     - 60.8 uA
     - second stage
   * - xm7
     - nfet 48/2
     - 60.8 uA
     - second-stage sink, 1:12 from xmb
   * - xmc
     - nfet 15/15
     - none
     - gate capacitance on the bias line
   * - xmz
     - nfet 12/1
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

The tail carries 15 uA and the second stage 60 uA by design. At tt the tail reads 14.5 uA and the sink 60.8 uA, 3.6 % under and 1.4 % over their design values, with their drains at 0.30 V and 0.90 V against the diode's 0.70 V.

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
     - 7.23
     - 7.10
     - 7.30
     - 7.15
     - 7.34
   * - gm1 (uS)
     - 170.1
     - 203.1
     - 133.6
     - 204.8
     - 134.5
   * - gm1/Id of the pair (1/V)
     - 23.5
     - 28.6
     - 18.3
     - 28.6
     - 18.3
   * - gm of the load (uS)
     - 85.3
     - 99.2
     - 70.8
     - 100.8
     - 71.9
   * - second-stage current (uA)
     - 60.8
     - 60.7
     - 60.8
     - 60.9
     - 61.0
   * - gm6 (uS)
     - 802.8
     - 939.3
     - 662.0
     - 961.9
     - 676.4
   * - gm6/Id (1/V)
     - 13.2
     - 15.5
     - 10.9
     - 15.8
     - 11.1
   * - tail current (uA)
     - 14.5
     - 14.2
     - 14.6
     - 14.3
     - 14.7
   * - pair margin (V)
     - 0.297
     - 0.176
     - 0.265
     - 0.352
     - 0.442
   * - tail margin (V)
     - 0.164
     - 0.127
     - 0.180
     - 0.158
     - 0.212
   * - second-stage margin (V)
     - 0.775
     - 0.699
     - 0.663
     - 0.882
     - 0.847
   * - sink margin (V)
     - 0.766
     - 0.790
     - 0.728
     - 0.793
     - 0.733
   * - Rz of xmz (kOhm)
     - 4.63
     - 3.54
     - 6.71
     - 3.88
     - 8.04
   * - 1/gm6 (kOhm)
     - 1.25
     - 1.06
     - 1.51
     - 1.04
     - 1.48
   * - C1 (pF)
     - 0.340
     - 0.372
     - 0.317
     - 0.349
     - 0.303
   * - mirror node (pF)
     - 0.411
     - 0.450
     - 0.402
     - 0.417
     - 0.382
   * - Cc (pF)
     - 1.997
     - 2.281
     - 2.281
     - 1.735
     - 1.735
   * - supply current with ibias (uA)
     - 97.8
     - 97.0
     - 98.0
     - 97.7
     - 98.5

At 0.9 V every margin that the run reads is at least 0.127 V, the tail's at ss_cold being the least. The swing bench covers the ends of the output range, where the margins of the second stage and the sink shrink. Rz stays between 3.32 and 5.44 times 1/gm6 over the corners. It is 2.27 times higher at ff_hot than at ss_cold, where a gate on vdd gave 4.2 times on an earlier sizing in the topology study.

Hand figures
------------

Each hand figure below uses the simulated small-signal values of the same run. The stage gains are gm over the sum of the output conductances. The dominant pole is 1 / (2 pi R1 A2 Cc), with R1 the first stage's output resistance and A2 the simulated second-stage gain. The unity-gain frequency is gm1 / (2 pi Cc), which leaves out the nulling zero. The zero lies near the crossover and lifts the gain there, so the run reads 7 % to 24 % above this figure. The second pole is gm6 Cc / (2 pi (C1 Cc + C1 CL + Cc CL)) with CL of 1 pF. Rz larger than 1/gm6 puts the nulling zero in the left half plane at 1 / (2 pi Cc (Rz - 1/gm6)), and Rz adds a pole near 1 / (2 pi Rz C1). The mirror gives a pole at its gm over its node capacitance and a zero at twice that. The hand phase at the unity-gain frequency adds all of these to -90 deg.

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
     - 41.3
     - 42.1
     - 42.2
   * - second-stage gain (dB)
     - 37.8
     - 37.8
     - 37.1
     - 37.1
     - 38.2
     - 38.2
   * - open-loop gain (dB)
     - 79.5
     - 79.7
     - 78.0
     - 78.4
     - 80.3
     - 80.4
   * - dominant pole (kHz)
     - 1.44
     - 1.35
     - 1.18
     - 1.09
     - 1.83
     - 1.74
   * - unity-gain frequency (MHz)
     - 13.6
     - 14.8
     - 9.3
     - 11.5
     - 18.8
     - 20.2
   * - second pole (MHz)
     - 84.6
     -
     - 72.4
     -
     - 98.8
     -
   * - nulling zero (MHz)
     - 23.5
     -
     - 13.4
     -
     - 32.3
     -
   * - pole of Rz and C1 (MHz)
     - 100.9
     -
     - 74.8
     -
     - 117.8
     -
   * - mirror pole (MHz)
     - 33.1
     -
     - 28.0
     -
     - 38.5
     -
   * - open-loop phase at unity gain (deg)
     - -87.6
     - -92.0
     - -77.9
     - -81.2
     - -92.3
     - -97.8
   * - slew rate, tail current over Cc (V/us)
     - 7.2
     -
     - 6.4
     -
     - 8.2
     -

The run does not separate the poles and the zero, so they are compared through the phase at the unity-gain frequency, which the hand sum puts 3.3 to 5.5 deg above the run. The tests in tests/test_ota.py hold the stage gains within 0.5 dB, the dominant pole within 10 % and the phase within 8 deg at tt. They also hold the frequency where the hand gain, gm1 / (2 pi f Cc) with the second pole, the nulling zero and pole and the mirror's pole and zero, falls to unity within 5 % of the run, 14.57 MHz against 14.81 MHz. The one-pole figure misses its 5 % by 9.3 % and is listed as hoist:miss:unity_one_pole. ss_hot is the corner of the least gain and ff_cold that of the least phase margin.

Layout
------

The layout places the library cells diffpair_xl and mirror_p_s as subcells and draws every other device as fingers of matched rows, stacked in guard rings by hoist/blocks/rows.py. The pair and its load share one vertical axis at x = 20.935 um. Cc sits above the first stage, the second stage and its replica to the right of the load, and the bias rows below the pair. The outlines in the table are the outer edges of each ring, and the trunk lengths below are those of the drawn shapes, both as ``python -m hoist.build`` draws them.

.. list-table::
   :header-rows: 1
   :widths: 16 40 22 22

   * - block
     - devices
     - place
     - ring
   * - Cc
     - xcc0 to xcc15 in four rows of four MiM units between two columns of dummy units, 24 units, with the buses of out and nz below them
     - top, centred on the axis
     - its own p-tap ring, 55.8 by 41.4 um
   * - xload
     - mirror_p_s, the first-stage load
     - above the pair, centred on the axis
     - the library cell's n-well ring
   * - output rows
     - xm6r and xm6 in one row of 4 um fingers at L = 0.5 um, xmp and xmg in a row of 4 um fingers at L = 1 um above it
     - right of the load, 1.4 um of well gap between them
     - one n-well ring, 18.0 by 14.0 um
   * - xpair
     - diffpair_xl, the input pair
     - middle, centred on the axis
     - the library cell's p-tap ring
   * - nulling rows
     - xmr as two fingers of 2/1 um, under xmz as three fingers of 4/1 um
     - right of the pair, level with its top
     - one p-tap ring, 8.3 by 10.9 um
   * - bias rows
     - 2/2 um fingers, xms, xm7 and xmb in the lower row as S5 K6 B2 K6, and xm7, xm5 and xmq in the upper row as K6 T6 Q2 K6
     - below the pair, centred on the axis
     - one p-tap ring, 52.6 by 10.7 um
   * - gate capacitor
     - xmc as three fingers of 5/15 um, source and drain on the ring
     - below the bias rows
     - its own p-tap ring, 48.2 by 8.0 um

Every row ends in a dummy finger at each side, with its gate on the ring's rail. The netlist lists these dummies too, so that LVS matches them. The replica sink has five fingers and xmz three, so the dummy at the end of each of their rows has a drain on one side, the replica drain or n1.

Each row carries its drains and gates on metal 2 lines that cross its whole ring. Signals run between blocks on metal 3 trunks, which reach a line through a via 2, with a metal 2 stub where the line stops short of the trunk.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - net
     - route
   * - d1, n1
     - two 9.7 um trunks, 13.3 um either side of the axis, from the pair's top row to the lines of the load
   * - n1
     - on from its trunk along metal 2 to the gate line of xm6, and through a second trunk right of the pair to the drain line of xmz
   * - nz
     - a 24.1 um trunk from the source line of xmz up to the bus of Cc's top plates, the lower of the two buses below the units
   * - out
     - the bus of Cc's bottom plates, down a 52.2 um trunk at the right edge to the drain lines of xm6 and xm7, with the port at its lower end
   * - gate, replica, level
     - trunks at the right edge between the output rows, the nulling rows and the bias rows
   * - tail
     - from the pair's source strap down the left side to the tail line of xm5
   * - ibias
     - a trunk left of the bias rows and the gate capacitor, with the port at its lower end
   * - inn, inp
     - the gate lines of the pair's lowest row, out to the left and right edges on metal 2, where the ports sit
   * - vdd, vss
     - ring bands joined by metal 1 straps, with the ports on the bands of the output rows and the bias rows

The first-stage output and the compensation path run on metal 3 and metal 2 away from every vdd band. The strap that joins the two n-well rings runs along the top band of the load, above the end of the n1 trunk. n1 meets the gates of xm6 on the gate line under that row, beside the row's source bar on vdd, as in every matched row with two gate nets.

Each side of a ring carries its licon and mcon cuts at most 2 um apart, in place of one continuous strip. With continuous strips, a sign-off run during the layout work, which is not kept, extracted 18430 resistors in the OTA, most of them in meshes on vss between the ring cuts and the device bodies, and its loop bench took about 20 minutes at ss_cold. With the spaced cuts the extraction holds 6571 resistors and 515.4 fF of wiring in ``signoff run signoff/accumulator.toml``. The benches other than noise also solve with KLU, which ngspice does not offer for a noise analysis.

``signoff run signoff/accumulator.toml`` finds no violation in either DRC deck and matches 104 devices and the six ports in LVS. The project's ring check finds seven closed rings with every device inside them (``make rings``). The centroid check runs on the placed cell in ``make centroids``, once on the pair as inn/d1 against inp/n1 and once on the load as d1/d1 against d1/n1. Both sides of each meet exactly, at x = 20.935 um.

The same run gives the cell an area of 6885.6 um2. The plan budgets about 2500 um2 for the OTA with its rings and 1000 um2 for Cc, both for the first sizing. The final sizing has four times that pair's gate area and twice its Cc. diffpair_xl alone covers 1232.8 um2, and the ring of Cc with its dummy columns encloses 2310 um2 by the generator's outline. The budget is no row, and the accumulator's area row of 30000 um2 stays open until the accumulator is drawn.

Benches
-------

Six benches measure the OTA. ``python -m hoist.build`` renders them from benches/ into build/benches, and ``signoff run signoff/accumulator.toml`` runs each at the five corners. Every bench feeds 5 uA into ibias, loads the output with 1 pF, sets the input at 0.9 V and takes vdd from the corner. Each phase of a switch in a network is tied to vdd or to ground. The networks put tgate_long across Cf as the reset switch, and tgate_l in the four switches of Cs.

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
     - loop gain by voltage and then current injection at the OTA output (Tian) in four networks, each built with the OTA, its five switches and cap_array_l. Reset closes rst with phi1, and reset with phi2 closes rst with phi2 and phi2d, as in the first clock period, where Cs to vdac hangs on the output through the rst switch. Hold leaves Cf alone, and integration closes phi2 and phi2d. The phase margin is read at the first 0 dB crossing, pm_deg is the least of the four, ugf_mhz is the crossing in reset, and crossover_reset_phi2_mhz, crossover_hold_mhz and crossover_integrate_mhz are those of the other networks. A 10 GOhm path across Cf sets the level of the virtual ground in hold and integration. If any crossing is not found the bench prints no figure
   * - offset
     - output less input of the unity-gain follower, 40 mismatch seeds at tt, vos_mv
   * - psrr
     - the follower with 1 V of AC on its supply, psrr_1mhz_db and psrr_100khz_db
   * - noise
     - input-referred noise of the follower from 1 Hz to 500 kHz (vn_in_uv), 4 kHz (vn_4k_uv) and 8 kHz (vn_8k_uv), and the noise across Cs in the integration network from 10 kHz to 2 GHz (vn_sampled_uv). It also prints Cs at the corner (cs_pf) and the temperature, which the resolution report reads

The noise bench integrates one noise sweep to the exact end of each band, because an ngspice noise sweep stops at the last point of its grid below the stop frequency, which was 478.6 kHz for 500 kHz. vn_sampled_uv keeps the noise of the switches, less only the 10 GOhm path, since the extracted switches of a sign-off run have no fixed device names. The switches' share counts a second time what the kT/C term of the converter already holds, so the resolution below is conservative. In the OTA topology study the switches gave 33 to 44 uV across Cs with topology A and Cs of 1.0 pF.

The noise bench sweeps 25 points a decade and solves no operating point of its own. ngspice solves the operating point again before each analysis, and on the extracted networks each solution runs through failed Newton iterations and failed dynamic gmin stepping before true gmin stepping finds it, which costs most of the bench's time. The bench before this one swept 50 points a decade and solved a fourth operating point only to read the temperature, which the bench now reads from a resistor of the deck after the AC analysis of Cs. ``make study-noise-cost`` runs that former bench, the former bench at 25 points and the bench as built, one after another, on the extraction of the OTA and the networks from the last sign-off run. The table gives one such run on the extraction that ``signoff run signoff/accumulator.toml --only drc,lvs,pex`` wrote of this layout, with its five corners split over five processes and other runs on the machine at the same time. The change is the bench as built against the former bench. The run time is the total analysis time that ngspice reports.

.. list-table::
   :header-rows: 1
   :widths: 14 24 16 16 16 14

   * - corner
     - figure
     - 50 points with its own operating point
     - 25 points with its own operating point
     - as built
     - change
   * - tt
     - vn_in_uv
     - 18.346
     - 18.350
     - 18.350
     - +0.02 %
   * - tt
     - vn_4k_uv
     - 8.097
     - 8.100
     - 8.100
     - +0.04 %
   * - tt
     - vn_8k_uv
     - 8.703
     - 8.707
     - 8.707
     - +0.04 %
   * - tt
     - vn_sampled_uv
     - 103.62
     - 103.49
     - 103.49
     - -0.12 %
   * - tt
     - run time (s)
     - 138
     - 141
     - 91
     - -34.49 %
   * - ss_cold
     - vn_in_uv
     - 15.483
     - 15.486
     - 15.486
     - +0.02 %
   * - ss_cold
     - vn_4k_uv
     - 7.347
     - 7.350
     - 7.350
     - +0.04 %
   * - ss_cold
     - vn_8k_uv
     - 7.886
     - 7.889
     - 7.889
     - +0.04 %
   * - ss_cold
     - vn_sampled_uv
     - 61.62
     - 61.53
     - 61.53
     - -0.15 %
   * - ss_cold
     - run time (s)
     - 128
     - 116
     - 89
     - -30.26 %
   * - ss_hot
     - vn_in_uv
     - 22.917
     - 22.921
     - 22.921
     - +0.02 %
   * - ss_hot
     - vn_4k_uv
     - 9.354
     - 9.359
     - 9.359
     - +0.04 %
   * - ss_hot
     - vn_8k_uv
     - 10.073
     - 10.078
     - 10.078
     - +0.04 %
   * - ss_hot
     - vn_sampled_uv
     - 108.38
     - 108.25
     - 108.25
     - -0.12 %
   * - ss_hot
     - run time (s)
     - 60
     - 47
     - 37
     - -38.61 %
   * - ff_cold
     - vn_in_uv
     - 15.480
     - 15.484
     - 15.484
     - +0.02 %
   * - ff_cold
     - vn_4k_uv
     - 7.356
     - 7.360
     - 7.360
     - +0.04 %
   * - ff_cold
     - vn_8k_uv
     - 7.895
     - 7.899
     - 7.899
     - +0.04 %
   * - ff_cold
     - vn_sampled_uv
     - 92.11
     - 91.93
     - 91.93
     - -0.19 %
   * - ff_cold
     - run time (s)
     - 152
     - 138
     - 108
     - -28.66 %
   * - ff_hot
     - vn_in_uv
     - 22.866
     - 22.869
     - 22.869
     - +0.02 %
   * - ff_hot
     - vn_4k_uv
     - 9.350
     - 9.354
     - 9.354
     - +0.04 %
   * - ff_hot
     - vn_8k_uv
     - 10.068
     - 10.072
     - 10.072
     - +0.04 %
   * - ff_hot
     - vn_sampled_uv
     - 129.98
     - 129.76
     - 129.76
     - -0.17 %
   * - ff_hot
     - run time (s)
     - 100
     - 82
     - 70
     - -29.89 %

Every noise figure moves by less than 0.19 % at every corner, and Cs and the temperature do not move. The fewer points alone save at most 22 % of the time, and at tt none, since the operating points dominate. Without the fourth operating point the bench takes 29 % to 39 % less time than before, short of half. A third way was tried and not taken. In a run of an earlier form of this study, which is not kept, going straight to source stepping cut each operating point to about a quarter of its time but moved vn_sampled_uv from 103.5 uV to 50.4 uV at tt and from 108.2 uV to 77.7 uV at ss_hot. In operating points of the same runs, the integration network's output sat at 0.263 V at tt and 1.552 V at ss_hot on either path, within 1.3 mV of each other, at or past the ends of the output range, where the 10 GOhm path that alone sets its level lets a few tens of pA into the virtual ground move it by about 0.6 V. The sampled noise there depends on where the solver stops (hoist:miss:noise_network_level in signoff/pending).

The loop bench's integration network sits the same way, with its output at 0.263 V at tt and 1.550 V to 1.552 V at the hot corners on the schematic, so its margin is read with the output at or past the ends of the range, and its hold network at 0.50 V to 0.81 V (tests/test_network_level.py, hoist:miss:loop_network_level). Neither bench lowers gmin, and neither level has been traced to its sources yet.

The benches' own tests run them against stand-ins of known figures (tests/test_ota_benches.py). They hold the gain of a transconductor into a resistor to 0.05 dB, find the least gain at either end of the range, find each of the reset, reset with phi2 and integration networks as the least margin, read an offset of either sign, read 40 dB and 39.8 dB of supply rejection, and read a resistor's noise within 2 %. A missing or unreadable OTA makes the loop bench print no margin.

Results
-------

Every extraction figure of this section comes from ``signoff run signoff/accumulator.toml`` on commit 2d58c53, whose last line read SIGNOFF PASS. There the OTA, tgate_l, tgate_long and cap_array_l are on their Magic RC extraction. Every schematic figure comes from ``make ota-schematic``, which runs ``signoff sim`` on the same benches with the OTA on its schematic and the switches and the array still on their extraction. Each cell gives the schematic figure first and the extraction second.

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
     - 79.8 / 79.7
     - 79.5 / 79.4
     - 78.4 / 78.3
     - 80.4 / 80.4
     - 79.0 / 79.0
   * - gain_min_db (dB)
     - at least 60
     - 75.7 / 75.7
     - 72.5 / 72.3
     - 67.3 / 67.1
     - 78.0 / 78.0
     - 74.7 / 74.6
   * - gain_min_level_v (V)
     -
     - 1.5 / 1.5
     - 1.5 / 1.5
     - 1.5 / 1.5
     - 1.5 / 1.5
     - 0.3 / 0.3
   * - pm_reset_deg
     -
     - 76.20 / 71.60
     - 77.66 / 74.39
     - 88.04 / 83.43
     - 70.52 / 65.65
     - 80.98 / 75.73
   * - pm_reset_phi2_deg
     -
     - 68.09 / 63.88
     - 82.26 / 79.00
     - 79.63 / 75.40
     - 63.46 / 58.94
     - 74.39 / 69.33
   * - pm_hold_deg
     -
     - 86.94 / 84.01
     - 85.59 / 82.95
     - 94.45 / 91.47
     - 83.27 / 80.27
     - 94.61 / 91.06
   * - pm_integrate_deg
     -
     - 87.96 / 85.65
     - 95.08 / 92.55
     - 88.81 / 87.00
     - 85.07 / 82.61
     - 89.64 / 87.20
   * - pm_deg
     - at least 55
     - 68.09 / 63.88
     - 77.66 / 74.39
     - 79.63 / 75.40
     - 63.46 / 58.94
     - 74.39 / 69.33
   * - ugf_mhz
     -
     - 14.19 / 13.50
     - 10.15 / 9.65
     - 11.09 / 10.57
     - 19.31 / 18.19
     - 17.34 / 15.85
   * - crossover_integrate_mhz
     -
     - 6.69 / 6.39
     - 8.17 / 7.74
     - 4.10 / 3.88
     - 8.69 / 8.25
     - 6.02 / 5.72
   * - psrr_1mhz_db
     - at least 40 (stretch)
     - 22.4 / 22.2
     - 22.8 / 22.7
     - 19.2 / 19.1
     - 25.2 / 25.0
     - 21.6 / 21.4
   * - psrr_100khz_db
     -
     - 42.4 / 42.2
     - 42.7 / 42.6
     - 39.1 / 38.9
     - 45.2 / 45.0
     - 41.5 / 41.3
   * - vn_in_uv
     - at most 30 (stretch)
     - 18.3 / 18.3
     - 15.5 / 15.5
     - 22.9 / 22.9
     - 15.4 / 15.5
     - 22.8 / 22.9
   * - vn_4k_uv
     - at most 12.1 (stretch)
     - 8.10 / 8.10
     - 7.35 / 7.35
     - 9.36 / 9.36
     - 7.36 / 7.36
     - 9.36 / 9.35
   * - vn_8k_uv
     -
     - 8.71 / 8.71
     - 7.89 / 7.89
     - 10.08 / 10.08
     - 7.90 / 7.90
     - 10.07 / 10.07
   * - vn_sampled_uv
     -
     - 111.7 / 109.8
     - 61.0 / 61.4
     - 114.6 / 112.7
     - 99.5 / 97.4
     - 144.2 / 140.2
   * - cs_pf
     -
     - 1.007 / 1.007
     - 1.149 / 1.149
     - 1.149 / 1.149
     - 0.876 / 0.876
     - 0.876 / 0.876

The rows dc_gain, phase_margin and swing_gain are met at all five corners on the extraction, and their pending rows are gone. The extraction costs the figures below, each the extraction less the schematic. ugf_mhz is the crossover of the reset network.

.. list-table::
   :header-rows: 1

   * - shift
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - gain_db (dB)
     - -0.04
     - -0.04
     - -0.03
     - -0.03
     - -0.03
   * - ugf_mhz (%)
     - -4.9
     - -5.0
     - -4.7
     - -5.8
     - -8.6
   * - pm_deg (deg)
     - -4.20
     - -3.27
     - -4.23
     - -4.52
     - -5.06

The wiring of the extraction lowers the loop crossover by 4.7 to 8.6 %, the least margin by 3.27 to 5.06 deg and the open-loop gain by at most 0.04 dB. The least margin, 58.94 deg at ff_cold, falls in the reset network with phi2 closed and stays 3.94 deg above its row, 1.06 deg under the 60 to 65 deg that the architecture aims for. The least gain from 0.3 V to 1.5 V, 67.06 dB at ss_hot, is 7.06 dB above its row, and the open-loop gain keeps 12.3 dB above its row.

The offset over 40 seeds at tt has a mean of 0.64 mV and a sigma of 0.75 mV on the schematic, and 0.64 mV and 0.71 mV on the extraction. The stretch row offset reads -1.60 mV to 2.88 mV and -1.51 mV to 2.78 mV at three sigma about the mean, inside 5 mV.

The supply rejection misses the 40 dB stretch row by 15 to 21 dB at 1 MHz on the extraction and stays listed as hoist:miss:psrr_plain_miller. The topology study explains it: Cc ties the output to the gate of a pfet whose source is vdd. The hand figure gm1 / (2 pi f Cc) gives 22.6 dB at tt with gm1 and Cc of the operating point, against 22.4 dB in the psrr bench on the schematic.

Noise and the converter's resolution
------------------------------------

The stretch row noise_4k is the project's own. It holds vn_4k_uv at 12.1 uV, the share of the 21.1 uV of 14 bits that the OTA topology study left to the band of N = 128 at ff_hot, after its 11.5 uV of kT/C and 12.9 uV of sampled noise. The OTA reads 9.35 uV there on both the extraction and the schematic.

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
     - 15.79
     - 8.71
     - 22.25
     - 13.93
     - 13.47
   * - tt
     - 128
     - 9.24
     - 11.19
     - 8.10
     - 16.62
     - 14.35
     - 14.28
   * - ss_hot
     - 64
     - 14.07
     - 16.21
     - 10.08
     - 23.71
     - 13.83
     - 13.42
   * - ss_hot
     - 128
     - 9.96
     - 11.48
     - 9.36
     - 17.85
     - 14.24
     - 14.18
   * - ff_hot
     - 64
     - 16.11
     - 20.16
     - 10.07
     - 27.70
     - 13.61
     - 13.29
   * - ff_hot
     - 128
     - 11.41
     - 14.28
     - 9.35
     - 20.53
     - 14.04
     - 14.00

The converter reaches 14 bits at N = 128 at every corner of the report, with 20.53 uV at ff_hot against the 21.1 uV of 14 bits. At N = 64 it reaches 13.3 bits at ff_hot. The tests of the report hold its total at N = 128 within 0.1 % of a hand calculation.

Settling in the integration stage
---------------------------------

The accumulator's own settle bench holds the rows settling and supply_current (see Accumulator). Before that bench was written, ``make study-ota-settle`` sized the OTA with the settle deck of the OTA topology study, which runs the schematic of ota with tgate_l and cap_array_l at the five corners. It takes the worst of four integration steps of 0.6 V, each held 2 us, with a band of 60 uV about a line through the last 0.5 us. The band about a line, and the drift that it follows, are described in the OTA topology study. The figures below are from a run of ``make study-ota-settle`` on the netlist that writes each device at its drawn finger width, with the nulling nfet at its earlier 16/1, and were not run again at 12/1.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - settle_ns
     - 213.1
     - 258.4
     - 325.5
     - 193.4
     - 256.5
   * - settle_flat_ns
     - 257.9
     - 270.5
     - 1162
     - 266.9
     - 1443
   * - droop_uv_per_us
     - 23.6
     - 18.0
     - 72.0
     - 31.4
     - 108.0

The slowest step takes 325.5 ns at ss_hot, 19 % inside the 400 ns of the settling row. The band about the end value alone still reads the drift of the integration stage at the hot corners. That drift came with tgate_l as the reset switch and ngspice's default gmin, and the guide Accumulator follows it to its sources.

Planted faults
--------------

The three faults are patches under tests/faults that the sign-off run applies to a copy of the project, which it then rebuilds with ``make layout``.

.. list-table::
   :header-rows: 1
   :widths: 18 46 36

   * - fault
     - what the patch does
     - how the sign-off run catches it
   * - miller_half
     - halves Cc to 8 units, in the layout and the netlist, which both take CC_UNITS
     - spec:phase_margin on the extraction, whose least margin falls to 25.4 deg at ff_cold and stays at most 53.4 deg at every corner
   * - out_bias_short
     - joins the accumulator's output line under the OTA to the foot of the OTA's ibias trunk with one metal 2 shape, in the accumulator's generator, so the output meets the gate line of the NMOS current sources
     - lvs of the accumulator, which reports that the ports ibias and out are shorted
   * - tail_quarter
     - draws the tail at a quarter of its width, six fingers of 0.5 um in a row of their own, in the layout and the netlist
     - spec:settling on the accumulator's extraction, whose settle bench reads 575.7 to 959.7 ns at the five corners, 959.7 ns at ss_hot (see Accumulator)

Sizing
------

The OTA was sized from topology A of the OTA topology study, which settled in 336 ns and had 57.5 deg of margin and 63.7 dB of least gain at its worst corners. The steps below were runs of ``studies/run.sh`` on copies of the topology study with edited OTAs at the five corners. These runs are not kept, and their figures are the worst of the corners. They came before the netlist wrote each device at its drawn finger width, so their figures differ a little from the tables above.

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
     - pm_deg 66.1, settle_ns 284, converter 20.1 uV and a systematic offset under 1 mV
   * - the nulling nfet at 12/1 once the loop bench measured reset with phi2 closed
     - pm_deg 58.9 at ff_cold in that network against 52.8 with 16/1, settle_ns 347.5 at ss_hot, the design above

The last step was run on the loop and settle benches of the accumulator's sign-off, with the OTA and the accumulator on their extraction. Cc of 20 units and a second stage of 1.5 times the width and current also lifted that margin. The first lowered psrr_1mhz_db by 1.9 dB at ss_hot, and the second raised settle_ns to 374.2 ns at ss_hot, since its wider sink couples more of each step into the bias line.

The design spends 98 uA with ibias at tt, against 200 uA. A smaller tail left settling within 16 % of its row, and the noise at 125 C sets the pair's area and Cc.
