OTA topology study
==================

This study chooses the topology of the accumulator's OTA and the size of Cs before the OTA is designed. It sizes two candidates from kit devices, builds each into the integration stage with the library's switches and capacitor arrays, and measures both with the same benches. The stand-ins are studies only. They are never signed off, and the OTA of the accumulator is designed from the chosen one.

You run the whole study with ``make study-ota``. It ran in 16 minutes on one core. Every figure of the results, the hand figures and the choice comes from that run, whose decks are in studies/ota_topology, and each figure is printed as ``name = value`` under a line that names the deck and the corner. The currents in the device tables are design values for A and, for C, the operating point of its last sizing run at tt, which is not kept.

The candidates
--------------

Both candidates have an NMOS input pair, a PMOS mirror load, a PMOS common-source second stage and a second-stage sink. The bench feeds 5 uA into one NMOS diode, xmb, and every NMOS current comes from it. Cc is made of 7.75 by 7.75 um MiM units.

Topology A returns Cc to the gate of the second stage through a nulling nfet.

.. list-table::
   :header-rows: 1
   :widths: 14 20 18 48

   * - device
     - kind and size (um)
     - current at tt
     - use
   * - xm1, xm2
     - nfet 80/2
     - 5 uA each
     - input pair
   * - xm3, xm4
     - pfet 7.5/3
     - 5 uA each
     - mirror load
   * - xm5
     - nfet 8/2
     - 10 uA
     - tail, 1:2 from xmb
   * - xm6
     - pfet 32/0.5
     - 40 uA
     - second stage
   * - xm7
     - nfet 32/2
     - 40 uA
     - second-stage sink, 1:8 from xmb
   * - xmc
     - nfet 15/15
     - none
     - gate capacitance of about 2 pF on the bias line
   * - xmz
     - nfet 16/1
     - none
     - nulling device in series with Cc
   * - xm6r, xmr, xmp, xmq, xmg, xms
     - pfet 4/0.5, nfet 4/1 and a mirror
     - 5 uA a branch
     - replica that sets the gate of xmz
   * - Cc
     - 14 MiM units
     - none
     - 1.75 pF at tt

The gate of xmz sits one nfet diode above a replica of the second stage's gate level, so that xmz sees the overdrive of the diode xmr at every corner. A nulling nfet with its gate on vdd sees only the second stage's source-gate voltage, which is small at ff_hot and large at ss_cold. On an earlier sizing its resistance was 4.2 times higher at ff_hot than at ss_cold, while 1/gm6 changed by 1.4 times. On the sizing before the replica the low zero at the hot corners stretched the settling to 515 ns at ss_hot.

Topology C returns Cc to the source of the output-side NMOS cascode xm2c. Each cascode carries about 15 uA, 5 uA from its pair device and about 10 uA taken at its source by a sink of low gm, so that its gm is about 2.6 times gm1. That current comes down the PMOS mirror.

.. list-table::
   :header-rows: 1
   :widths: 14 20 18 48

   * - device
     - kind and size (um)
     - current at tt
     - use
   * - xm1, xm2
     - nfet 40/2
     - 5.3 uA each
     - input pair
   * - xm1c, xm2c
     - nfet 20/0.5
     - 14.9 uA each
     - cascodes, Cc at the source of xm2c
   * - xm1s, xm2s
     - 13 nfets 0.8/20 each
     - 9.6 uA each
     - sinks at the cascode sources
   * - xm3, xm4
     - pfet 80/2
     - 14.9 uA each
     - mirror load
   * - xm5
     - nfet 8/2
     - 10.5 uA
     - tail, 1:2 from xmb
   * - xm6, xm7
     - pfet 26/0.5, nfet 11/2
     - 15.4 uA
     - second stage and its sink
   * - bias
     - nfet and pfet diodes, triode nfets, gate capacitors
     - 0.75 uA a branch
     - cascode gate, sink gate line, and a filtered gate line for xm7
   * - Cc
     - 9 MiM units
     - none
     - 1.12 pF at tt

The sinks are mirrored from xmb through a PMOS copy into a diode of their own, 0.8/20 um, so that their gm stays low. In an earlier sizing run with the sinks on the line of xmb, their gm was 139 uS, more than the pair's, and their flicker noise made 69 % of the 4 kHz band. C has no nulling device. In a sizing run with one, its phase margin rose but its gain margin at ff_hot fell to 1.7 dB.

Topology B, a PMOS pair with an NMOS second stage, is left out. A pfet_01v8 of 20/2 um needs 1.24 V source-gate at 5 uA at ss_cold, so its input common mode must sit near 0.25 V. A reset that shorts Cf then starts the output at that level, below the 0.3 V end of the output range. A reset that starts the output inside the range needs a second reference or a charged reset capacitor, which is a different integrator, and this study does not draw one.

The benches
-----------

Each candidate runs in two decks at each corner, one for the small-signal figures and one for settling. The deck names give the topology and the capacitors, with ``half`` for Cs of 0.5 pF and Cf of 1.0 pF in cap_array_m, and ``one`` for 1.0 pF and 2.0 pF in cap_array_l. Every switch is tgate_l, with its gates at 0 V or at vdd of the corner, and every output carries the 1 pF load. The decks run at tt, ss_cold and ff_hot. The ``one`` decks also run at ss_hot and ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - figures
     - how they are measured
   * - pair, cascode, tail and output margins
     - Vds less Vdsat of each device, the pair's least of its two sides, with the open-loop output held at 1.5 V by a servo through 1 GH and 1 F
   * - gain_db, gain_min_db
     - open-loop gain at 1 Hz with the output at 0.9 V, and the least over 0.3 V to 1.5 V in 0.1 V steps
   * - pm and gain margins
     - loop gain by voltage and then current injection at the OTA output in the reset, hold and integration networks. The phase margin is read at the first 0 dB crossing and the gain margin where the phase first reaches -180 deg. A 10 GOhm path across Cf sets the level of the virtual ground in hold and integration
   * - settle_ns
     - the worst of four integration steps of 0.6 V, down to 0.3 V and back, then up to 1.5 V and back, each held 2 us. The band is 60 uV about a line through the last 0.5 us of the held phase
   * - settle_flat_ns, droop_uv_per_us
     - the same steps with the band about the end value alone, and the slope of that line
   * - psrr
     - unity-gain follower with 1 V of AC on its own supply
   * - vn_4k_uv, vn_8k_uv, vn_500k_uv
     - input-referred noise of the follower from 1 Hz to 4 kHz, 8 kHz and 500 kHz
   * - vn_sampled_uv
     - rms noise across Cs in the integration network from 10 kHz to 2 GHz, less the noise of the switches and of the 10 GOhm path. vn_sampled_pair_uv is the pair's share, and pair_channel_nv the channel noise of one pair device near 1 MHz
   * - converter_uv, converter_bits
     - the converter's input noise at N = 128. kT/C of two samples on the measured Cs at the corner's temperature and the sampled noise are both weighted by 0.1019, the second-order weighting of 128 cycles, and vn_4k_uv adds as it is
   * - idd_ua
     - current into the follower's supply, the 5 uA into ibias included

The switches' own noise is left out of vn_sampled_uv, because the kT/C term already counts the charge that the switches leave on Cs. The study's tests check the converter figure against the loop model's ``input_noise_uv`` at tt.

The settling band about a line differs from the settle bench of HOIST architecture (Benches), which centres the band on the end of the held phase. The held output drifts at 24 uV/us at tt and 110 uV/us at ff_hot with Cf of 2.0 pF, and at twice that with 1.0 pF. A drift that halves when Cf doubles and grows with temperature is leakage into the virtual ground. Centred on the end value alone, the band then reads that drift, as settle_flat_ns shows. The line keeps the OTA's own settling visible. With a one-pole transconductor of 100 uS in place of the OTA, as the study's test test_settling_of_a_one_pole_transconductor runs it, the settle deck reads 269 ns at tt against 230 ns from 9.21 time constants of the drawn capacitors alone. The switches' resistance and capacitance make the difference, and the study's tests hold the ratio between 1 and 1.25. That stand-in drifts at 24 uV/us at tt as A does, so the drift does not come from the OTA. It belongs to the integration stage and stays listed as a miss.

Results with Cs of 1.0 pF
-------------------------

The table gives every figure of the ``one`` decks at the three corners, A beside C, from ``make study-ota``. Margins are in volts, gains in dB, margins of phase in degrees, noise in uV rms and densities in nV per root hertz.

.. list-table::
   :header-rows: 1

   * - figure
     - A tt
     - C tt
     - A ss_cold
     - C ss_cold
     - A ff_hot
     - C ff_hot
   * - pair_margin_v
     - 0.170
     - 0.074
     - 0.060
     - 0.090
     - 0.302
     - 0.069
   * - cascode_margin_v
     - no cascode
     - 0.274
     - no cascode
     - 0.115
     - no cascode
     - 0.451
   * - tail_margin_v
     - 0.161
     - 0.134
     - 0.128
     - 0.106
     - 0.203
     - 0.168
   * - output_margin_v
     - 0.150
     - 0.194
     - 0.073
     - 0.116
     - 0.222
     - 0.269
   * - gain_db
     - 79.7
     - 92.2
     - 78.6
     - 93.5
     - 79.5
     - 88.9
   * - gain_min_db
     - 74.7
     - 88.6
     - 69.3
     - 87.5
     - 74.5
     - 83.9
   * - pm_reset_deg
     - 63.3
     - 65.5
     - 59.5
     - 67.2
     - 66.0
     - 64.0
   * - pm_hold_deg
     - 70.9
     - 69.4
     - 70.9
     - 71.1
     - 73.2
     - 68.1
   * - pm_integrate_deg
     - 74.7
     - 75.1
     - 81.4
     - 83.1
     - 76.5
     - 73.6
   * - pm_deg
     - 63.3
     - 65.5
     - 59.5
     - 67.2
     - 66.0
     - 64.0
   * - gain_margin_db
     - 21.8
     - 10.5
     - 26.4
     - 11.8
     - 21.4
     - 10.3
   * - crossover_integrate_mhz
     - 5.74
     - 9.44
     - 6.15
     - 12.7
     - 5.02
     - 8.22
   * - settle_ns
     - 234.0
     - 243.2
     - 334.9
     - 269.1
     - 245.0
     - 232.2
   * - settle_flat_ns
     - 259.9
     - 238.9
     - 345.9
     - 261.7
     - 1451
     - 1445
   * - droop_uv_per_us
     - 23.6
     - 24.6
     - 17.8
     - 18.6
     - 110.0
     - 108.0
   * - psrr_1mhz_db
     - 20.8
     - 52.3
     - 21.2
     - 51.2
     - 19.7
     - 51.7
   * - psrr_100khz_db
     - 40.5
     - 60.8
     - 34.1
     - 57.7
     - 39.7
     - 60.8
   * - vn_4k_uv
     - 9.31
     - 13.9
     - 8.41
     - 12.8
     - 10.8
     - 15.9
   * - vn_8k_uv
     - 10.0
     - 14.9
     - 9.04
     - 13.7
     - 11.6
     - 17.1
   * - vn_500k_uv
     - 20.8
     - 30.9
     - 17.3
     - 26.5
     - 26.2
     - 38.7
   * - vn_sampled_uv
     - 100.9
     - 185.0
     - 51.1
     - 80.6
     - 126.6
     - 231.0
   * - vn_sampled_pair_uv
     - 67.7
     - 96.8
     - 39.8
     - 50.1
     - 86.3
     - 121.2
   * - pair_channel_nv
     - 14.0
     - 14.9
     - 10.8
     - 11.5
     - 18.7
     - 19.8
   * - vn_switches_uv
     - 40.7
     - 39.9
     - 40.2
     - 41.2
     - 42.2
     - 40.4
   * - ktc_term_uv
     - 9.28
     - 9.28
     - 7.65
     - 7.65
     - 11.5
     - 11.5
   * - sampled_term_uv
     - 10.3
     - 18.8
     - 5.20
     - 8.21
     - 12.9
     - 23.5
   * - band_term_uv
     - 9.31
     - 13.9
     - 8.41
     - 12.8
     - 10.8
     - 15.9
   * - converter_uv
     - 16.7
     - 25.2
     - 12.5
     - 17.0
     - 20.3
     - 30.6
   * - converter_bits
     - 14.3
     - 13.7
     - 14.8
     - 14.3
     - 14.1
     - 13.5
   * - idd_ua
     - 76.8
     - 52.4
     - 78.7
     - 53.6
     - 74.7
     - 50.8
   * - offset_mv
     - 1.47
     - 0.161
     - 1.84
     - 0.117
     - 1.71
     - 0.287
   * - pair_gm_us
     - 124.0
     - 116.6
     - 151.6
     - 140.8
     - 95.2
     - 90.5
   * - output_gm_us
     - 535.5
     - 227.5
     - 637.4
     - 280.5
     - 441.9
     - 183.3
   * - cc_pf
     - 1.75
     - 1.12
     - 2.00
     - 1.28
     - 1.52
     - 0.976
   * - cs_pf
     - 0.999
     - 0.999
     - 1.14
     - 1.14
     - 0.867
     - 0.867
   * - pair_area_um2
     - 320.0
     - 160.0
     - 320.0
     - 160.0
     - 320.0
     - 160.0
   * - mirror_area_um2
     - 45.0
     - 320.0
     - 45.0
     - 320.0
     - 45.0
     - 320.0

Results with Cs of 0.5 pF
-------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - A tt
     - C tt
     - A ss_cold
     - C ss_cold
     - A ff_hot
     - C ff_hot
   * - pair_margin_v
     - 0.170
     - 0.074
     - 0.060
     - 0.090
     - 0.302
     - 0.069
   * - cascode_margin_v
     - no cascode
     - 0.274
     - no cascode
     - 0.115
     - no cascode
     - 0.451
   * - tail_margin_v
     - 0.161
     - 0.134
     - 0.128
     - 0.106
     - 0.203
     - 0.168
   * - output_margin_v
     - 0.150
     - 0.194
     - 0.073
     - 0.116
     - 0.222
     - 0.269
   * - gain_db
     - 79.7
     - 92.2
     - 78.6
     - 93.5
     - 79.5
     - 88.9
   * - gain_min_db
     - 74.7
     - 88.6
     - 69.3
     - 87.5
     - 74.5
     - 83.9
   * - pm_reset_deg
     - 63.3
     - 65.5
     - 54.1
     - 63.3
     - 66.0
     - 64.0
   * - pm_hold_deg
     - 74.7
     - 71.8
     - 75.7
     - 73.1
     - 76.7
     - 70.8
   * - pm_integrate_deg
     - 78.2
     - 76.8
     - 81.8
     - 84.5
     - 79.9
     - 75.9
   * - pm_deg
     - 63.3
     - 65.5
     - 54.1
     - 63.3
     - 66.0
     - 64.0
   * - gain_margin_db
     - 21.7
     - 10.5
     - 27.6
     - 12.9
     - 21.4
     - 10.3
   * - crossover_integrate_mhz
     - 4.90
     - 8.41
     - 4.86
     - 9.93
     - 4.23
     - 7.22
   * - settle_ns
     - 261.8
     - 217.0
     - 361.5
     - 229.9
     - 291.8
     - 213.8
   * - settle_flat_ns
     - 742.8
     - 778.5
     - 416.0
     - 370.4
     - 1732
     - 1726
   * - droop_uv_per_us
     - 47.2
     - 48.2
     - 36.0
     - 38.0
     - 224.0
     - 220.0
   * - psrr_1mhz_db
     - 20.8
     - 52.3
     - 21.2
     - 51.2
     - 19.7
     - 51.7
   * - psrr_100khz_db
     - 40.5
     - 60.8
     - 34.1
     - 57.7
     - 39.7
     - 60.8
   * - vn_4k_uv
     - 9.31
     - 13.9
     - 8.41
     - 12.8
     - 10.8
     - 15.9
   * - vn_8k_uv
     - 10.0
     - 14.9
     - 9.04
     - 13.7
     - 11.6
     - 17.1
   * - vn_500k_uv
     - 20.8
     - 30.9
     - 17.3
     - 26.5
     - 26.2
     - 38.7
   * - vn_sampled_uv
     - 98.6
     - 178.2
     - 57.0
     - 94.8
     - 122.3
     - 216.1
   * - vn_sampled_pair_uv
     - 66.2
     - 92.9
     - 42.3
     - 57.5
     - 83.9
     - 114.2
   * - pair_channel_nv
     - 14.0
     - 14.9
     - 10.9
     - 11.6
     - 18.5
     - 19.8
   * - vn_switches_uv
     - 59.0
     - 56.9
     - 55.5
     - 55.9
     - 55.0
     - 52.1
   * - ktc_term_uv
     - 13.1
     - 13.1
     - 10.8
     - 10.8
     - 16.2
     - 16.2
   * - sampled_term_uv
     - 10.0
     - 18.1
     - 5.81
     - 9.65
     - 12.5
     - 22.0
   * - band_term_uv
     - 9.31
     - 13.9
     - 8.41
     - 12.8
     - 10.8
     - 15.9
   * - converter_uv
     - 19.0
     - 26.4
     - 14.9
     - 19.3
     - 23.1
     - 31.6
   * - converter_bits
     - 14.2
     - 13.7
     - 14.5
     - 14.1
     - 13.9
     - 13.4
   * - idd_ua
     - 76.8
     - 52.4
     - 78.7
     - 53.6
     - 74.7
     - 50.8
   * - offset_mv
     - 1.47
     - 0.161
     - 1.84
     - 0.117
     - 1.71
     - 0.287
   * - pair_gm_us
     - 124.0
     - 116.6
     - 151.6
     - 140.8
     - 95.2
     - 90.5
   * - output_gm_us
     - 535.5
     - 227.5
     - 637.4
     - 280.5
     - 441.9
     - 183.3
   * - cc_pf
     - 1.75
     - 1.12
     - 2.00
     - 1.28
     - 1.52
     - 0.976
   * - cs_pf
     - 0.499
     - 0.499
     - 0.570
     - 0.570
     - 0.434
     - 0.434
   * - pair_area_um2
     - 320.0
     - 160.0
     - 320.0
     - 160.0
     - 320.0
     - 160.0
   * - mirror_area_um2
     - 45.0
     - 320.0
     - 45.0
     - 320.0
     - 45.0
     - 320.0

The other two corners
---------------------

Topology A is the candidate this study takes, so its ``one`` decks also run at ss_hot and ff_cold, and so do C's.

.. list-table::
   :header-rows: 1

   * - figure
     - A ss_hot
     - C ss_hot
     - A ff_cold
     - C ff_cold
   * - pair_margin_v
     - 0.121
     - 0.248
     - 0.240
     - -0.010
   * - cascode_margin_v
     - no cascode
     - 0.069
     - no cascode
     - 0.411
   * - tail_margin_v
     - 0.173
     - 0.141
     - 0.157
     - 0.127
   * - output_margin_v
     - 0.033
     - 0.085
     - 0.260
     - 0.299
   * - gain_db
     - 78.3
     - 89.8
     - 80.4
     - 83.5
   * - gain_min_db
     - 63.7
     - 81.0
     - 77.6
     - 81.2
   * - pm_reset_deg
     - 69.9
     - 70.7
     - 57.5
     - 58.1
   * - pm_hold_deg
     - 75.9
     - 73.3
     - 66.6
     - 65.0
   * - pm_integrate_deg
     - 78.6
     - 78.2
     - 71.3
     - 70.7
   * - pm_deg
     - 69.9
     - 70.7
     - 57.5
     - 58.1
   * - gain_margin_db
     - 24.1
     - 11.8
     - 18.6
     - 12.9
   * - crossover_integrate_mhz
     - 4.01
     - 6.77
     - 7.66
     - 10.4
   * - settle_ns
     - 335.5
     - 286.3
     - 196.1
     - 233.8
   * - settle_flat_ns
     - 1179
     - 1152
     - 252.0
     - 532.8
   * - droop_uv_per_us
     - 74.0
     - 70.0
     - 32.0
     - 38.0
   * - psrr_1mhz_db
     - 17.6
     - 46.4
     - 23.6
     - 52.5
   * - psrr_100khz_db
     - 36.6
     - 50.0
     - 43.5
     - 58.8
   * - vn_4k_uv
     - 10.6
     - 15.9
     - 8.57
     - 18.1
   * - vn_8k_uv
     - 11.5
     - 17.1
     - 9.22
     - 19.4
   * - vn_500k_uv
     - 25.9
     - 38.3
     - 17.7
     - 35.2
   * - vn_sampled_uv
     - 112.5
     - 192.1
     - 92.2
     - 191.6
   * - vn_sampled_pair_uv
     - 73.4
     - 106.4
     - 63.1
     - 89.4
   * - pair_channel_nv
     - 18.4
     - 20.0
     - 11.0
     - 13.2
   * - vn_switches_uv
     - 44.4
     - 43.7
     - 33.2
     - 32.4
   * - ktc_term_uv
     - 10.0
     - 10.0
     - 8.78
     - 8.78
   * - sampled_term_uv
     - 11.5
     - 19.6
     - 9.40
     - 19.5
   * - band_term_uv
     - 10.6
     - 15.9
     - 8.57
     - 18.1
   * - converter_uv
     - 18.6
     - 27.1
     - 15.5
     - 28.0
   * - converter_bits
     - 14.2
     - 13.6
     - 14.5
     - 13.6
   * - idd_ua
     - 76.7
     - 50.8
     - 76.3
     - 53.3
   * - offset_mv
     - 2.10
     - 0.259
     - 1.15
     - 0.428
   * - pair_gm_us
     - 97.0
     - 92.5
     - 148.4
     - 123.5
   * - output_gm_us
     - 447.4
     - 186.5
     - 630.4
     - 275.9
   * - cc_pf
     - 2.00
     - 1.28
     - 1.52
     - 0.976
   * - cs_pf
     - 1.14
     - 1.14
     - 0.867
     - 0.867
   * - pair_area_um2
     - 320.0
     - 160.0
     - 320.0
     - 160.0
   * - mirror_area_um2
     - 45.0
     - 320.0
     - 45.0
     - 320.0

Hand figures
------------

The supply rejection of A at 1 MHz should be near gm1 / (2 pi f Cc), since the first stage must supply the current that vdd drives through Cc. The hand figure uses the measured gm1 and Cc of each run.

.. list-table::
   :header-rows: 1

   * - corner
     - gm1 (uS)
     - Cc (pF)
     - gm1 / (2 pi f Cc) (dB)
     - psrr_1mhz_db
   * - tt
     - 124.0
     - 1.75
     - 21.1
     - 20.8
   * - ss_cold
     - 151.6
     - 2.00
     - 21.6
     - 21.2
   * - ss_hot
     - 97.0
     - 2.00
     - 17.8
     - 17.6
   * - ff_cold
     - 148.4
     - 1.52
     - 23.8
     - 23.6
   * - ff_hot
     - 95.2
     - 1.52
     - 20.0
     - 19.7

The sampled noise of the pair should be near the one-pole figure, 8kT/3gm1 a side over 1.57 times the crossover of the integration network, both sides counted. The table gives that figure, the pair's share of vn_sampled_uv, and the whole of vn_sampled_uv, for A with Cs of 1.0 pF.

.. list-table::
   :header-rows: 1

   * - corner
     - crossover (MHz)
     - 8kT/3gm1 a side (nV/rtHz)
     - pair_channel_nv
     - one-pole (uV)
     - one-pole with pair_channel_nv (uV)
     - vn_sampled_pair_uv
     - vn_sampled_uv
   * - tt
     - 5.74
     - 9.4
     - 14.0
     - 40.1
     - 59.6
     - 67.7
     - 100.9
   * - ss_cold
     - 6.15
     - 7.5
     - 10.8
     - 33.1
     - 47.6
     - 39.8
     - 51.1
   * - ss_hot
     - 4.01
     - 12.3
     - 18.4
     - 43.6
     - 65.4
     - 73.4
     - 112.5
   * - ff_cold
     - 7.66
     - 7.6
     - 11.0
     - 37.3
     - 53.9
     - 63.1
     - 92.2
   * - ff_hot
     - 5.02
     - 12.4
     - 18.7
     - 49.3
     - 74.1
     - 86.3
     - 126.6

The pair's share lies 1.2 to 1.75 times above the one-pole figure. Most of the gap is the kit's channel noise, which the same runs give as pair_channel_nv. It is 1.44 to 1.51 times 8kT/3gm1 in rms at these corners, from the noise model that the kit sets (tnoimod = 1). With pair_channel_nv in place of 8kT/3gm1, the one-pole figure comes within 17 % of the pair's share, and the study's tests hold that at tt within 30 %. The pair makes 86 of the 127 uV at ff_hot, about half of the power. A noise summary of the same deck at ff_hot, run once and not kept, puts the second-stage sink next at 51 uV, then the nulling device at 37 uV, the bias diode at 34 uV and the second stage at 32 uV.

The choice
----------

A candidate that misses a binding row at any of its corners is out. Among the rest, the lower converter noise at 125 C decides, and then the better supply rejection.

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - candidate
     - binding rows
     - converter noise at ff_hot, N = 128
   * - A, Cs 0.5 pF
     - out, pm_deg 54.1 at ss_cold
     - 23.1 uV, 13.87 bits
   * - A, Cs 1.0 pF
     - held at all five corners
     - 20.3 uV, 14.06 bits (18.6 uV at ss_hot)
   * - C, Cs 0.5 pF
     - held at its three corners
     - 31.6 uV, 13.42 bits
   * - C, Cs 1.0 pF
     - held at all five corners
     - 30.7 uV, 13.46 bits

The study takes topology A with Cs of 1.0 pF and Cf of 2.0 pF. It is the only candidate inside the 21.1 uV of 14 bits at N = 128 at 125 C. Its least phase margin is 57.5 deg at ff_cold, its least gain from 0.3 V to 1.5 V is 63.7 dB at ss_hot, and its slowest step settles in 336 ns at ss_hot. Its pair keeps only 0.060 V of drain-source margin at ss_cold on the side of the mirror diode. Each of those holds with less than the 30 % margin that the OTA's design aims for, and the design of the OTA starts from these figures.

C rejects vdd by 46 dB to 52 dB at 1 MHz, where A gives 17.6 dB to 23.6 dB against the 40 dB of the psrr row. C loses on noise. Its pair has half of A's gate area, because an 80/2 pair cost C 12 to 14 deg of margin in its sizing runs, so its 4 kHz band is 15.9 uV at ff_hot against A's 10.8 uV. The sinks at the cascode sources and the 15 uA in the mirror raise its sampled noise to 231 uV against A's 127 uV. C's pair also runs out of drain-source margin at ff_cold with the output at 1.5 V, where pair_margin_v reads -0.010 V. With C, 14 bits at N = 128 would need chopping or correlated double sampling for the flicker part. A's supply rejection stays listed as a miss of the psrr row, since its Cc still returns to the gate of the second stage.

The choice holds with its margins thin. At ff_hot, A's 20.3 uV is made of 11.5 uV of kT/C, 12.9 uV of sampled noise and 10.8 uV in the 4 kHz band, and none of the three dominates.

Attempts on topology A
----------------------

Each row below was a run of ``studies/run.sh`` on an edited copy of the study at tt, ss_cold and ff_hot, and the two last rows also at ss_hot and ff_cold. These runs were made while sizing and are not kept. The figures are the worst of the corners run, and the converter noise is at ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - change
     - result
   * - first sizing, a 40/2 pair, a 10/4 mirror, a 20/1 second stage, a 2/1 nulling nfet with its gate on vdd, 13 units of Cc, Cs 0.5 pF
     - pm_deg 49.1 and gain_min_db 48.3 at ss_cold, converter 27.6 uV
   * - an 80/2 pair, a 24/0.5 second stage, and a filter of a 20 um long triode nfet and a gate on the bias line
     - converter 25.0 uV, but settle_ns 1311, since the filtered line recovers slowly after each step
   * - no filter, a 3/1 nulling nfet, 16 units of Cc, Cs 1.0 pF
     - every binding row held, pm_deg 55.1 at ss_cold, converter 21.9 uV
   * - a 20 uA tail with 24 units of Cc
     - at ss_cold the mirror diode dropped 1.47 V, the pair device on its side went into triode and settle_ns read 1991
   * - a 15/15 nfet gate on the bias line without a resistor, and a 7.5/3 mirror
     - converter 21.0 uV and pm_deg 58.0, but gain_min_db 59.5 and settle_ns 484 at ss_hot
   * - a 32/0.5 second stage
     - gain_min_db 63.7 at ss_hot, but settle_ns 515 at ss_hot and converter 21.7 uV, with 92 to 94 deg of margin at the hot corners, where the nulling resistance is largest
   * - the replica-biased nulling nfet at 10/1, 16 units of Cc
     - converter 20.7 uV, pm_deg 70.5 at least, but settle_ns 477 at ss_hot
   * - the nulling nfet at 16/1 and 14 units of Cc, the design above
     - every binding row held at all five corners, converter 20.3 uV
