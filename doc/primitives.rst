Primitive library
=================

The library draws every transistor and capacitor of the accumulator from the kit's rules, one Python generator a primitive. Each generator writes a Magic Tcl script, Magic saves the cell as .mag and GDS, and a Jinja2 template writes the matching SPICE netlist, where every transistor carries the drain and source areas and perimeters (ad, as, pd, ps) of its own drawn fingers. No kit cell or kit device generator is used. ``python -m hoist.build`` writes every cell into build/, and ``signoff run signoff/primitives.toml`` signs the library off.

Cells
-----

Each primitive comes in three sizes, named after the primitive and the size, such as tgate_s, tgate_m and tgate_l. The diffpair also comes in a fourth size, xl, and the tgate in a fourth size, long, the low-leakage reset switch of the accumulator. Every transistor and every capacitor array sits inside its own guard ring, so each cell is clean on its own. Every port is labelled on metal in the top cell.

.. list-table::
   :header-rows: 1

   * - cell
     - what it draws
     - ports
     - size s
     - size m
     - size l
   * - ptap_ring
     - closed ring of p-tap, local interconnect and metal 1
     - vss
     - 4 by 3 um
     - 8 by 6 um
     - 16 by 10 um
   * - nwell_ring
     - closed ring of n-tap, local interconnect and metal 1 in an n-well
     - vdd
     - 4 by 3 um
     - 8 by 6 um
     - 16 by 10 um
   * - tgate
     - nfet in a p-tap ring beside a pfet in an n-well ring, in parallel
     - a, b, en, en_b, vdd, vss
     - 1 by 2 um and 2 by 2 um
     - 3 by 4 um and 10 by 2 um
     - 6 by 4 um and 19 by 2 um
   * - diffpair
     - ABBA common-centroid nfet pair with a shared source and dummies, in a p-tap ring, and in size xl the OTA's input pair of 24 fingers a side in three rows, ABBA, BAAB and ABBA
     - da, db, ga, gb, s, vss
     - 2 fingers a side
     - 4 fingers a side
     - 8 fingers a side, ABBA over BAAB
   * - mirror
     - interdigitated nfet mirror with dummies, in a p-tap ring
     - in, out, vss
     - 1:1
     - 1:4
     - 1:8
   * - mirror_p
     - interdigitated pfet mirror with dummies, in an n-well ring
     - in, out, vdd
     - 1:1
     - 1:4
     - 1:8
   * - cap_array
     - common-centroid array of MiM units in two groups, inside a ring of dummy units and a p-tap ring
     - ta, ba, tb, bb, vss
     - 2 by 2 units, 2 and 2
     - 4 by 4 units, 4 and 8
     - 6 by 6 units, 8 and 16

The tgate sizes s, m and l give the fingers and the finger width of the nfet, then of the pfet, all at L = 0.15 um. tgate_long holds 5 by 4 um and 37 by 2 um, all at L = 0.19 um. The ring sizes are the outer outlines. A ring band is 0.34 um of tap with 0.29 um of local interconnect and metal 1 on it, joined by licon and mcon cuts at most 2 um apart, so signals leave a ring on metal 2. In a tgate, a and b run across both devices on metal 2, en leaves to the left and en_b to the right on metal 2, and vdd and vss are the metal 1 of the two rings.

The ports of a tgate are these.

.. list-table::
   :header-rows: 1

   * - port
     - use
   * - a, b
     - the two terminals of the switch, on metal 2 across the cell
   * - en
     - gate of the nfet, high to close the switch
   * - en_b
     - gate of the pfet, the complement of en
   * - vdd
     - n-tap ring and n-well, the body of the pfet
   * - vss
     - p-tap ring, the body of the nfet

Every diffpair finger is 5 um wide and 2 um long, so diffpair_m holds 20/2 um a side, the four times the gate area that the OTA's noise needs. The pair is drawn as two-finger units around their drains, except diffpair_s, whose single fingers put da at both ends of the row and db in the middle. diffpair_xl is the OTA's input pair. It holds 24 fingers a side, 120/2 um, as four-finger units in three rows, ABBA, BAAB and ABBA. The nfet mirror units are two fingers of 2/1 um, the pfet mirror units two fingers of 5/2 um, and the reference sits in the middle of the row, as in ROOR, OOROO and OOOOROOOO. Cells of the pfet mirror are named mirror_p_s, mirror_p_m and mirror_p_l.

A matched row has one dummy finger at each end. A dummy's gate goes through a poly contact below the row and local interconnect to the ring, so it is held off on the ring's rail. The fingers of the first device join a poly bar above the row, those of the second a bar below it, and each bar is reached on metal 2 at a free column. Sources run down to a metal 1 bar and drains up to one metal 2 line each, and every metal 2 line crosses the whole cell, so you reach the ports at either edge. In a mirror the gate bar meets the reference drains through mcon, and the source bar is joined to the ring along its length, so the rail reaches every source with the same drop. In diffpair_l and diffpair_xl the rows are joined by metal 3 straps at the sides, ga and da on the left and gb and db on the right, and the source bars by a metal 1 strap on the left.

.. list-table::
   :header-rows: 1

   * - port
     - cell
     - use
   * - da, db
     - diffpair
     - drains of the devices A and B
   * - ga, gb
     - diffpair
     - gates of A and B
   * - s
     - diffpair
     - the shared source, to the tail
   * - ta, tb
     - cap_array
     - top plates of the groups A and B
   * - ba, bb
     - cap_array
     - bottom plates of A and B
   * - in
     - mirror, mirror_p
     - the diode, gate and drain of the reference
   * - out
     - mirror, mirror_p
     - drain of the output device
   * - vss, vdd
     - all
     - the ring's rail, the body of every device, the source of a mirror and both plates of every dummy capacitor

A cap_array unit is a 7.75 by 7.75 um sky130_fd_pr__cap_mim_m3_1, 124.8 fF at tt by the kit's model. Units repeat every 9.25 um across and every 9.55 um up. The gap across keeps the 1.2 um between bottom plates of capm.2b, and the gap up also holds a 0.45 um strip of bottom plate below each top plate for its vias. The groups lie symmetric about the middle of the array in both axes, so their centroids coincide. In cap_array_m the four A units fill the middle, the eight B units surround them, and the four corners inside the ring are dummies. That holds Cs and Cf of the accumulator at 0.5 pF and 1.0 pF. cap_array_l holds 1.0 pF and 2.0 pF, the larger choice of Cs and Cf, in the same way with twelve inner dummies, and cap_array_s holds two matched units a side on the diagonals.

.. list-table::
   :header-rows: 1

   * - cell
     - units inside the ring
     - units of A and B
     - unit
     - pitch across and up
     - area
   * - cap_array_s
     - 2 by 2
     - 2 and 2
     - 7.75 by 7.75 um
     - 9.25 um and 9.55 um
     - 1685.3 um2
   * - cap_array_m
     - 4 by 4
     - 4 and 8
     - 7.75 by 7.75 um
     - 9.25 um and 9.55 um
     - 3586.3 um2
   * - cap_array_l
     - 6 by 6
     - 8 and 16
     - 7.75 by 7.75 um
     - 9.25 um and 9.55 um
     - 6194.0 um2

The areas come from ``signoff run signoff/primitives.toml``, and include the buses and the p-tap ring.

Every unit of a group is wired alike. Its top plate is contacted by a column of via 3 cuts and reached by a metal 4 line that runs up its column of units to a metal 3 bus above the array. Its bottom plate drops through a via 2 to a metal 2 line that runs down to a metal 3 bus below the array. Each dummy ties its top plate to its bottom plate with a via 3 in the strip, and its metal 2 line runs down to the p-tap ring, which is vss. The netlist names each unit's top plate first, and lists the dummies as capacitors with both plates on vss.

The areas below are the extents of the drawn layers, implants included, as ``signoff run signoff/primitives.toml`` reports them.

.. list-table::
   :header-rows: 1

   * - cell
     - size s
     - size m
     - size l
   * - ptap_ring
     - 13.8 um2
     - 51.6 um2
     - 166.6 um2
   * - nwell_ring
     - 14.6 um2
     - 53.2 um2
     - 169.5 um2
   * - tgate
     - 35.2 um2
     - 82.0 um2
     - 122.4 um2
   * - diffpair
     - 151.8 um2
     - 240.2 um2
     - 514.1 um2
   * - mirror
     - 82.6 um2
     - 96.9 um2
     - 154.2 um2
   * - mirror_p
     - 216.4 um2
     - 256.0 um2
     - 414.4 um2
   * - cap_array
     - 1685.3 um2
     - 3586.3 um2
     - 6194.0 um2

diffpair_xl covers 1232.8 um2 and tgate_long 191.9 um2, as ``signoff run signoff/primitives.toml --only drc,lvs,pex`` reports them.

The large switch is sized at ss_cold, where a switch passing about 0.94 V is weakest. There one nfet finger conducts 0.94 uS per um of width at 2 um and 1.13 uS per um at 4 um, while a pfet finger conducts 1.09 uS per um at 2 um and 0.86 uS per um at 4 um. Hence tgate_l pairs 4 um nfet fingers with 2 um pfet fingers. ``make study-switch`` prints these figures for widths of 2 to 5 um.

The long switch is sized in studies/reset_switch for the reset of the accumulator, where it stays open across Cf with the virtual ground at 0.9 V on a and the output at 0.3 V to 1.5 V on b. Its decks model each candidate on the kit's devices, one instance of m fingers a device, with the junction areas and perimeters of the drawn rows, and set gmin to 1e-18 S, since ngspice's default of 1 pS across every junction passes about 1 pA for each finger on a. ``make study-reset-switch`` prints the largest on-resistance of each candidate over 0.3 V to 1.5 V at ss_cold, and at ff_hot and ss_hot the current that the open switch drives into a, with b at 1.5 V and at 0.3 V, and the shares of its nfet and pfet with b at 1.5 V. A candidate is named by its nfet fingers and finger width in um, its pfet fingers and finger width, and its length in nm.

.. list-table::
   :header-rows: 1

   * - candidate
     - ss_cold, largest on-resistance
     - ff_hot, b at 1.5 V
     - ff_hot, b at 0.3 V
     - ff_hot, nfet and pfet shares at 1.5 V
     - ss_hot, b at 1.5 V
     - ss_hot, b at 0.3 V
   * - n6x4_p19x2_l150, as tgate_l
     - 14.5 kOhm at 0.94 V
     - +37.1 pA
     - -90.0 pA
     - -148.6 and +185.8 pA
     - +35.0 pA
     - -88.3 pA
   * - n6x4_p19x2_l500
     - 191.5 kOhm at 1.02 V
     - -88.1 pA
     - -88.2 pA
     - -148.6 and +60.6 pA
     - -88.1 pA
     - -88.1 pA
   * - n29x4_p93x2_l500
     - 39.3 kOhm at 1.02 V
     - -214.0 pA
     - -214.6 pA
     - -445.6 and +231.6 pA
     - -214.0 pA
     - -214.3 pA
   * - n3x4_p23x2_l150
     - 16.7 kOhm at 0.93 V
     - +147.1 pA
     - -5.4 pA
     - -74.3 and +221.4 pA
     - +144.5 pA
     - -4.6 pA
   * - n3x4_p23x2_l170
     - 30.7 kOhm at 0.93 V
     - -0.5 pA
     - -4.8 pA
     - -74.3 and +73.8 pA
     - +8.8 pA
     - -4.5 pA
   * - n3x4_p25x2_l190
     - 45.7 kOhm at 0.94 V
     - +0.4 pA
     - +0.0 pA
     - -74.3 and +74.7 pA
     - +2.9 pA
     - +0.1 pA
   * - n3x4_p31x2_l190
     - 40.0 kOhm at 0.93 V
     - +14.3 pA
     - +13.9 pA
     - -74.3 and +88.6 pA
     - +17.4 pA
     - +13.9 pA
   * - n5x4_p33x2_l190
     - 31.8 kOhm at 0.94 V
     - -9.6 pA
     - -10.2 pA
     - -102.9 and +93.3 pA
     - -6.3 pA
     - -10.0 pA
   * - n5x4_p37x2_l190, as tgate_long
     - 29.6 kOhm at 0.94 V
     - -0.3 pA
     - -0.9 pA
     - -102.9 and +102.6 pA
     - +3.3 pA
     - -0.8 pA
   * - n5x4_p37x2_l200
     - 35.4 kOhm at 0.94 V
     - -0.6 pA
     - -0.9 pA
     - -102.9 and +102.3 pA
     - +1.4 pA
     - -0.8 pA

The table holds ten of the fourteen candidates that the study prints. At 125 C the junctions on a carry as much current as the channel of a short pfet, and far more than a longer channel: the nfet's n+ diffusion draws current out of a, the pfet's p+ diffusion feeds it, and both grow with the widths whatever the length. At L = 0.15 um the pfet's channel adds about 125 pA at 1.5 V in tgate_l, since its gate at vdd stands only 0.39 V above its source. A length of 0.5 um removes that current, but near 1 V at ss_cold neither device then conducts much, and the switch needs about five times the widths of tgate_l to reach 40 kOhm, where its nfet and pfet shares grow from 148.6 pA and 60.6 pA to 445.6 pA and 231.6 pA. At 0.19 um the channels of tgate_long add 0.6 pA at ff_hot and 4.1 pA at ss_hot, where vdd is lower, as the difference between b at 1.5 V and at 0.3 V. tgate_long takes five nfet fingers, an odd count that gives a one outer diffusion and not two, and 37 pfet fingers, whose junctions on a feed it as much as the nfet's draw from it, and its largest on-resistance of 29.6 kOhm at ss_cold gives 9.2 Ron Cf = 545 ns for Cf = 2 pF, inside the 990 ns that rst is high. With three nfet fingers the pfet balances them at 25 fingers, and the switch then reads 45.7 kOhm. The net current is a difference of two currents of about 100 pA each, so it holds only as well as the kit's junction models.

The kit's models change bin at lengths of 0.18 um, 0.25 um and 0.5 um among others, and their bins disagree where they meet: in the same run at ss_cold and 0.93 V, a pfet finger of 2 um conducts 0.817 uS at L = 0.1795 um and 0.711 uS at 0.18 um, and an nfet finger of 4 um 2.58 uS and 3.06 uS. A length written as 0.18 and one computed from a parameter can also fall in different bins at that edge, so tgate_long takes 0.19 um, inside a bin, and a test holds the study's candidates of the sizes of tgate_l and tgate_long to the on-resistance that those cells read in the same run. The candidates at 0.5 um sit on an edge, where the computed length that the study uses may take a different bin from a written one.


Sign-off of the library
-----------------------

signoff/primitives.toml lists every built cell, the switch, leakage, mirror, pair and caps benches and the planted faults. A switch bench sweeps the input from 0.3 V to 1.5 V in 10 mV steps with 10 mV across the switch, drives both gates from vdd of the corner, and prints the largest on-resistance as ``ron_max_ohm`` and the input level where it occurs as ``vin_worst_v``. The bench ``tgate`` measures tgate_l, whose limit is 20 kOhm at every corner, on the extracted netlist with wire resistance. The benches ``tgate_m``, ``tgate_s`` and ``tgate_long`` measure the other switches, which carry no row.

.. list-table::
   :header-rows: 1

   * - corner
     - tgate_l
     - tgate_m
     - tgate_s
     - tgate_long
   * - tt
     - 533 ohm at 1.00 V
     - 1014 ohm at 1.00 V
     - 5.52 kOhm at 0.98 V
     - 894 ohm at 0.96 V
   * - ss_cold
     - 14565 ohm at 0.94 V
     - 28.2 kOhm at 0.94 V
     - 162 kOhm at 0.93 V
     - 29.6 kOhm at 0.94 V
   * - ss_hot
     - 479 ohm at 0.93 V
     - 908 ohm at 0.93 V
     - 4.88 kOhm at 0.90 V
     - 585 ohm at 0.88 V
   * - ff_cold
     - 439 ohm at 1.08 V
     - 833 ohm at 1.08 V
     - 4.61 kOhm at 1.06 V
     - 991 ohm at 1.03 V
   * - ff_hot
     - 191 ohm at 1.18 V
     - 348 ohm at 1.17 V
     - 1.72 kOhm at 1.14 V
     - 188 ohm at 1.03 V

The tgate_l column comes from ``signoff run signoff/primitives.toml`` and from ``signoff sim signoff/primitives.toml tgate``, and the others from ``signoff sim signoff/primitives.toml tgate_m``, ``tgate_s`` and ``tgate_long``, all on the RC extraction. tgate_l meets its row with its worst case, 14.6 kOhm, at ss_cold.

The leakage bench holds a switch open, with en at 0 and en_b at vdd of the corner, puts a at 0.9 V and b at 1.5 V and then at 0.3 V, and prints the current that the switch drives into a in pA as ``leak_high_pa`` and ``leak_low_pa``, positive when it feeds a, and the larger magnitude as ``leak_max_pa``. It sets gmin to 1e-18 S, for the reason given above for the study. The bench ``leak`` measures tgate_long and ``leak_l`` tgate_l, both on the RC extraction. The project's own stretch row tgate_long_leak holds the ``leak_max_pa`` of tgate_long to 20 pA at every corner and gates nothing. tgate_l, at 89.95 pA at ff_hot, would miss it. In ``signoff run signoff/primitives.toml`` the row is met, at most 3.34 pA at ss_hot.

.. list-table::
   :header-rows: 1

   * - corner
     - tgate_long, b at 1.5 V
     - tgate_long, b at 0.3 V
     - tgate_l, b at 1.5 V
     - tgate_l, b at 0.3 V
   * - tt
     - -0.0002 pA
     - -0.0002 pA
     - +0.0015 pA
     - -0.0085 pA
   * - ss_cold
     - +0.0013 pA
     - +0.0013 pA
     - +0.0001 pA
     - +0.0001 pA
   * - ss_hot
     - +3.34 pA
     - -0.78 pA
     - +35.03 pA
     - -88.26 pA
   * - ff_cold
     - +0.0072 pA
     - +0.0072 pA
     - +0.0041 pA
     - +0.0042 pA
   * - ff_hot
     - -0.31 pA
     - -0.91 pA
     - +37.14 pA
     - -89.95 pA

These come from ``signoff sim signoff/primitives.toml leak leak_l``. On the extraction they lie within 0.01 pA of the study's figures for the candidates of the same sizes, which come from the junction areas of the drawn rows alone.

Near mid-scale at ss_cold the nfet of the switch is close to threshold, so its resistance also depends on mismatch. The stretch row tgate_ron_mismatch runs the same bench at ss_cold over 40 fixed mismatch seeds. In ``signoff run signoff/primitives.toml`` its 40 values lay between 13273 and 16220 ohm, all inside 20 kOhm. This row is the project's own and gates nothing.

The bench ``mirror`` feeds 5 uA into the diode of mirror_m and holds its output at the diode's voltage with an ideal follower, so both drains sit at the same level. It prints the output current as ``iout_ua``, the diode voltage as ``vgs_v``, and the error of the 1:4 ratio as ``ratio_err_pct``. The row mirror_ratio allows 1 % at every corner on the RC extraction.

.. list-table::
   :header-rows: 1

   * - corner
     - ratio_err_pct
     - iout_ua
     - vgs_v
   * - tt
     - 0.049 %
     - 20.010 uA
     - 0.672 V
   * - ss_cold
     - 0.057 %
     - 20.011 uA
     - 0.729 V
   * - ss_hot
     - 0.041 %
     - 20.008 uA
     - 0.646 V
   * - ff_cold
     - 0.058 %
     - 20.012 uA
     - 0.691 V
   * - ff_hot
     - 0.042 %
     - 20.008 uA
     - 0.607 V

The ratio errors come from ``signoff run signoff/primitives.toml``, and the currents and voltages from ``signoff sim`` of the bench at each corner, both on the extraction. With ``signoff sim signoff/primitives.toml mirror --corner tt --schematic`` the error is below 1e-9 %, so the 0.05 % comes with the extraction.

The bench ``pair`` loads diffpair_m with mirror_p_s, the pfet mirror of 20/2 um a side, and feeds its tail with an ideal 10 uA. With gb at 0.9 V it sweeps ga from 20 mV below gb to 20 mV above it in 0.05 mV steps and prints as ``vos_mv`` the input, ga minus gb, at which both drains sit at the same voltage. Over the 40 fixed seeds of ``signoff run signoff/primitives.toml`` at tt the offsets lay between -2.34 mV and +1.56 mV, with a mean of -0.09 mV and a sigma of 0.99 mV. Three sigma about the mean reaches -3.07 mV, just outside the 3 mV of the stretch row pair_offset. That row gates nothing, and the miss stays listed as hoist:miss:pair_offset.

The bench ``caps`` holds every plate of cap_array_m at half the corner's supply. In one copy of the array it drives the bottom plate of A with 1 V of AC at 1 MHz and reads the current into the top plate of A, and in a second copy it does the same for B. All other pins sit at AC ground, so wiring from a plate to ground or to the other group adds nothing, and only wiring across the group itself counts. It prints each group's capacitance as ``ca_ff`` and ``cb_ff``, their ratio, and as ``ratio_err_pct`` the error of that ratio against the drawn 8 to 4 units. The row cap_ratio allows 0.5 % at every corner on the RC extraction.

.. list-table::
   :header-rows: 1

   * - corner
     - ratio_err_pct
     - ca_ff
     - cb_ff
   * - tt
     - 0.028 %
     - 503.5 fF
     - 1007.3 fF
   * - ss_cold
     - 0.025 %
     - 574.4 fF
     - 1149.0 fF
   * - ss_hot
     - 0.025 %
     - 574.4 fF
     - 1149.0 fF
   * - ff_cold
     - 0.033 %
     - 438.0 fF
     - 876.2 fF
   * - ff_hot
     - 0.033 %
     - 438.0 fF
     - 876.2 fF

The ratio errors come from ``signoff run signoff/primitives.toml``, and the capacitances from ``signoff sim signoff/primitives.toml caps`` at each corner, both on the extraction. The ss corners take the kit's high MiM values and the ff corners its low ones. On the schematic at tt, with ``--schematic``, group A reads 499.28 fF and the error 0 %. The kit's model widens each side of a unit by 0.15 um at tt and gives 2 fF per um2 of the widened area, so a 7.75 um unit holds 120.1 fF of area, 4.65 fF of perimeter and 0.05 fF at the corners, 124.82 fF in all, and four units make 499.28 fF. A test compares the bench with this figure. At tt the extraction adds 1.05 fF of wiring across each unit of A and 1.09 fF across each unit of B, so the ratio moves by 0.03 %.

.. list-table::
   :header-rows: 1

   * - planted fault
     - what the patch does
     - what must fail
   * - ring_open
     - removes the right-hand segment of every guard ring
     - the ring check
   * - well_cut
     - cuts the n-well to p-tap spacing in every tgate to 0.05 um
     - drc

The ring check
--------------

The ring check reads the GDS with the klayout module and imports nothing from the generators. For the top cell of each file it confirms that every tap shape is one closed loop, that local interconnect and metal 1 each close a loop on it around its opening, that the ring carries licon and mcon cuts, and that every diffusion and poly shape lies inside the opening of a ring. Run it as ``python3 -m hoist.checks.ring build/gds/*.gds``. It prints a line for each cell and each fault, and ends with ``ring check: PASS`` or ``ring check: FAIL``.

The centroid check
------------------

The centroid check also reads only the GDS. It extracts the nets from the drawn layers and their labels, and sorts the gates, where poly crosses diffusion, into two sides. You name a side as GATE/DRAIN, and a gate belongs to it when its poly is on the net GATE and one of its source and drain pieces is on the net DRAIN. A pair's sides are ga/da and gb/db, and a mirror's are in/in for the reference and in/out for the output, so the dummies, whose gates sit on the rail, belong to neither. The check passes when the gate-area centroids of the two sides coincide exactly and the ratio of their gate areas equals the given ratio within a part in a million.

::

   python3 -m hoist.checks.centroid build/gds/mirror_m.gds in/in in/out --ratio 1:4

For a capacitor array you add ``--kind mim`` and name a side as TOP/BOTTOM. A unit then belongs to a side when its capm shape is on the net TOP and lies over metal 3 of the net BOTTOM, and the check compares the centroids and areas of the capm shapes. A via 3 over capm joins the top plate to metal 4 and never the metal 3 below it.

::

   python3 -m hoist.checks.centroid build/gds/cap_array_m.gds ta/ba tb/bb --kind mim --ratio 1:2

It prints the gates or units, area and centroid of each side, their distance and the area ratio, and ends with ``centroid check: PASS`` or ``centroid check: FAIL``. Every drawn cell passes with its centroids 0.0 nm apart in ``make centroids``. Every coordinate lies on the database grid, so the check compares the centroids as exact fractions and allows no distance at all. A shift of one finger moves its side's centroid by the shift over the side's finger count, and the check still fails a test row laid out like mirror_l when one of its 16 output fingers moves by one 5 nm grid step, which moves the output centroid by 5/16 nm. The progress line rounds the distance to 0.1 nm, and the failure message gives it to 0.001 nm.

