* Integration stage around the OTA, with tgate_l switches and Cs and Cf in cap_array_l
.subckt integrator vdd vss ibias vcm vin vdac sum oo out phi1 phi1_b phi2 phi2_b phi1d phi1d_b phi2d phi2d_b rst rst_b
xota vdd vss ibias vcm sum oo ota
xcaps top bottom sum out vss cap_array_l
xtop_vcm top vcm phi1 phi1_b vdd vss tgate_l
xtop_sum top sum phi2 phi2_b vdd vss tgate_l
xbottom_vin bottom vin phi1d phi1d_b vdd vss tgate_l
xbottom_vdac bottom vdac phi2d phi2d_b vdd vss tgate_l
xrst sum out rst rst_b vdd vss tgate_l
.ends
