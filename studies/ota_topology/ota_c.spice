* Topology C stand-in
.param pair_w=40 pair_l=2 cascode_w=20 cascode_l=0.5 mirror_w=80 mirror_l=2 out_w=26 out_l=0.5
.param unit_w=4 unit_l=2 out_sink_w=11 sink_w=0.8 sink_l=20 sink_units=13 cc_units=9
.param cascode_diode_w=1.1 cascode_diode_l=10 feed_w=2 feed_l=8 pmos_bias_w=2 pmos_bias_l=4
.csparam pair_area_um2={2 * pair_w * pair_l}
.csparam mirror_area_um2={2 * mirror_w * mirror_l}
.csparam cc_units={cc_units}
.csparam cascode=1

.subckt ota vdd vss ibias inp inn out
* Bias diode and tail
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xm5 tail ibias vss vss sky130_fd_pr__nfet_01v8 w={2 * unit_w} l={unit_l}

* Filtered line for the second-stage sink
xmresistor1 ibias vdd filter1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20
xmresistor2 filter1 vdd filter2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20
xmresistor3 filter2 vdd filter3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20
xmresistor4 filter3 vdd line vss sky130_fd_pr__nfet_01v8 w=0.5 l=20
xmline_filter vss line vss vss sky130_fd_pr__nfet_01v8 w=20 l=20
xm7 out line vss vss sky130_fd_pr__nfet_01v8 w={out_sink_w} l={unit_l}

* PMOS diode and its two copies
xmfeed pmos_gate ibias vss vss sky130_fd_pr__nfet_01v8 w={feed_w} l={feed_l}
xmpmos_diode pmos_gate pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w={pmos_bias_w} l={pmos_bias_l}
xmcascode_feed cascode_gate pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w={pmos_bias_w} l={pmos_bias_l}
xmsink_feed sink_gate pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w={pmos_bias_w} l={pmos_bias_l}

* Cascode gate diode
* The triode nfets under the diode raise the gate more at ff_hot than at ss_cold,
* which keeps the pair margin about equal across the corners.
xmcascode_diode cascode_gate cascode_gate degeneration vss sky130_fd_pr__nfet_01v8 w={cascode_diode_w} l={cascode_diode_l}
xmdegeneration1 degeneration vdd degeneration1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20
xmdegeneration2 degeneration1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20
xmcascode_filter vss cascode_gate vss vss sky130_fd_pr__nfet_01v8 w=20 l=20

* Sinks of low gm at the cascode sources
xmsink_diode sink_gate sink_gate vss vss sky130_fd_pr__nfet_01v8 w={sink_w} l={sink_l}
xm1s source1 sink_gate vss vss sky130_fd_pr__nfet_01v8 w={sink_w} l={sink_l} m={sink_units}
xm2s source2 sink_gate vss vss sky130_fd_pr__nfet_01v8 w={sink_w} l={sink_l} m={sink_units}

* Input pair, cascodes and PMOS mirror
xm1 source1 inn tail vss sky130_fd_pr__nfet_01v8 w={pair_w} l={pair_l}
xm2 source2 inp tail vss sky130_fd_pr__nfet_01v8 w={pair_w} l={pair_l}
xm1c d1 cascode_gate source1 vss sky130_fd_pr__nfet_01v8 w={cascode_w} l={cascode_l}
xm2c n1 cascode_gate source2 vss sky130_fd_pr__nfet_01v8 w={cascode_w} l={cascode_l}
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w={mirror_w} l={mirror_l}
xm4 n1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w={mirror_w} l={mirror_l}

* Second stage
xm6 out n1 vdd vdd sky130_fd_pr__pfet_01v8 w={out_w} l={out_l}

* Compensation into the cascode source
xcc source2 out sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m={cc_units}
.ends
