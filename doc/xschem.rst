xschem views
============

HOIST gives you xschem symbols of the accumulator and of its OTA, and a testbench schematic that places the accumulator. ``python -m hoist.symbols`` writes the two symbols into the xschem folder of the repository from each cell's ports, in the order of the cell's subcircuit. ``python -m hoist.build`` writes the same symbols into build/xschem, together with the netlists that they include. The tests compare the committed symbols with those of a fresh build, so a symbol that no longer follows its cell fails them. You run ``python -m hoist.symbols`` after you change a cell's ports, and commit the symbols it writes.

Symbols
-------

Each symbol is a box with vdd on top, vss at the bottom, out on the right and every other pin on the left, in the order of the ports. Its first line is the xschem header, and the comment on the line after it names the generator. xschem keeps that comment when it saves the symbol, while it drops a comment line put before the header.

.. list-table::
   :header-rows: 1
   :widths: 16 60 8 8 8

   * - symbol
     - pins on the left, top to bottom
     - top
     - bottom
     - right
   * - accumulator
     - ibias, vin, vdac, vcm, phi1, phi1_b, phi2, phi2_b, phi1d, phi1d_b, phi2d, phi2d_b, rst, rst_b
     - vdd
     - vss
     - out
   * - ota
     - ibias, inp, inn
     - vdd
     - vss
     - out

Each symbol is of type subcircuit, its format is ``@name @pinlist @symname`` and its template names the instance x1.

The netlist of a symbol
-----------------------

xschem netlists a symbol that has no schematic as an empty subcircuit, and ngspice keeps that empty subcircuit in place of the real one. Each symbol therefore brings its netlist along through its spice_sym_def attribute, as an .include of a file that the build writes into build/xschem. That file holds the cell's subcircuit after those of every cell inside it. For the accumulator these are the OTA with its input pair and load, tgate_l, tgate_long and cap_array_l, and for the OTA its input pair and load. The subcircuits are the same netlists that the build writes into build/spice, so the symbol never holds a copy of a netlist that could go stale. The symbol includes one file, and not each cell's netlist on its own, because xschem reads the port order from the .subckt line of the one file that a symbol includes.

The symbol finds that file from its own folder, at ../build/xschem, and writes its absolute path into the netlist. You therefore use the symbols from the xschem folder of the repository after a build into build.

xschem puts the instance's nodes in the order of the ports that it reads from the included file, matching them to the symbol's pins by name. When it cannot read that file, as before a build, it takes the order of the symbol's pins, which is the same.

Testbench
---------

xschem/accumulator_tb.sch places the accumulator with these sources and a 1 pF load on out. The kit's corner symbol loads its models at tt, and ngspice runs at its default 27 C. The phases have 1 ns edges and the timing of the accumulator guide, section Phases, and rst is high from the start until 990 ns, so the first period resets the output.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - net
     - source
   * - vdd
     - 1.8 V
   * - ibias
     - 5 uA from vdd
   * - vcm
     - 0.9 V
   * - vin, vdac
     - 1.0 V and 0.8 V, so that the first integration moves the output by a1 (vin - vdac) = 100 mV
   * - phi1, phi1d
     - high from 0 ns to 480 ns and to 485 ns of each 1 us period
   * - phi2, phi2d
     - high from 500 ns to 980 ns and to 985 ns of each period
   * - rst
     - high until 990 ns, then low
   * - phi1_b to rst_b
     - the complement of each phase

Its control block runs a transient of 2.5 us. It reads the output at 1479 ns, 1 ns before phi1 falls in the second period, and again one period later, after the first integration, and prints vcm_level, vin_level, vdac_level, out_reset and out_moved as name = value. After ``python -m hoist.build`` you netlist it and run it from the xschem folder with these commands.

.. code-block:: sh

   xschem -n -s -q -x --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc -o ../build/xschem_run accumulator_tb.sch
   cd ../build/xschem_run && ngspice -b accumulator_tb.spice

The test holds the output after the reset within 5 mV of vcm, and its move in the first integration within 1 % of a1 (vin - vdac), with a1 = 0.5 from the drawn units of cap_array_l. ``taskset -c 3 python3 -m pytest -s -p no:xdist --durations=3 tests/test_xschem.py`` printed these figures.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - figure
     - value
     - limit
   * - out_reset
     - 0.899196 V, 0.804 mV below vcm
     - within 5 mV of vcm
   * - out_moved
     - 100.376 mV, 0.376 % above 100 mV
     - within 1 % of a1 (vin - vdac)

The same run took 24.7 s on one core. Of that, the build took 7.6 s, the testbench's netlist and run 8.3 s, and those with the faulty symbol 8.1 s.

Faults that the test refuses
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - fault
     - how the test refuses it
   * - the symbol's vin and vdac pins swapped
     - the instance puts vdac on the port vin, and the first integration moves the output by -99.593 mV
   * - an empty or unreadable testbench
     - its netlist holds no accumulator
   * - a symbol without its spice_sym_def
     - the netlist defines an empty accumulator of its own
   * - no build beside the xschem folder
     - the netlist includes a file that is not there
   * - the accumulator symbol missing
     - xschem marks its instance as missing in the netlist
