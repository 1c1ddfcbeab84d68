* {{ name }}: switched-capacitor integrator, written by hoist.build from hoist/templates/accumulator.spice.j2
.subckt {{ name }} {{ ports }}
* Amplifier with its non-inverting input on vcm
xota vdd vss ibias vcm sum out {{ ota }}

* Cs from top to bottom, Cf from the virtual ground to the output
xcaps top bottom sum out vss {{ capacitors }}

* Top plate to vcm in phi1 and to the virtual ground in phi2. Each puts its terminal b on the side that meets
* the virtual ground, since the junctions of b leak less than those of a when hot.
xtop_vcm vcm top phi1 phi1_b vdd vss {{ switch }}
xtop_sum top sum phi2 phi2_b vdd vss {{ switch }}

* Bottom plate to vin in phi1d and to vdac in phi2d
xbottom_vin bottom vin phi1d phi1d_b vdd vss {{ switch }}
xbottom_vdac bottom vdac phi2d phi2d_b vdd vss {{ switch }}

* Reset across Cf
xreset sum out rst rst_b vdd vss {{ reset }}
.ends
