* Integration stage around {{ cell }}, with {{ switch }} switches, {{ reset }} across Cf and Cs and Cf in {{ capacitors }}
* Phase order: phi1 phi1_b phi2 phi2_b phi1d phi1d_b phi2d phi2d_b rst rst_b
.subckt integrator vdd vss ibias vcm vin vdac sum oo out phi1 phi1_b phi2 phi2_b phi1d phi1d_b phi2d phi2d_b rst rst_b
xota vdd vss ibias vcm sum oo {{ cell }}
xcaps top bottom sum out vss {{ capacitors }}
xtop_vcm vcm top phi1 phi1_b vdd vss {{ switch }}
xtop_sum top sum phi2 phi2_b vdd vss {{ switch }}
xbottom_vin bottom vin phi1d phi1d_b vdd vss {{ switch }}
xbottom_vdac bottom vdac phi2d phi2d_b vdd vss {{ switch }}
xrst sum out rst rst_b vdd vss {{ reset }}
.ends
