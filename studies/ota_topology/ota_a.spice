* Topology A stand-in
.param pair_w=80 pair_l=2 mirror_w=7.5 mirror_l=3 out_w=32 out_l=0.5 null_w=16 null_l=1 replica_w=4 cc_units=14
.csparam pair_area_um2={2 * pair_w * pair_l}
.csparam mirror_area_um2={2 * mirror_w * mirror_l}
.csparam cc_units={cc_units}
.csparam cascode=0

.subckt ota vdd vss ibias inp inn out
* Bias diode and sinks, tail 1:2 and second stage 1:8
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
xm5 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2
xm7 out ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=2

* Hold the bias line with a gate so that the diode's noise stays out of the second stage
xmc vss ibias vss vss sky130_fd_pr__nfet_01v8 w=15 l=15

* Input pair into a PMOS mirror
xm1 d1 inn tail vss sky130_fd_pr__nfet_01v8 w={pair_w} l={pair_l}
xm2 n1 inp tail vss sky130_fd_pr__nfet_01v8 w={pair_w} l={pair_l}
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w={mirror_w} l={mirror_l}
xm4 n1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w={mirror_w} l={mirror_l}

* Second stage
xm6 out n1 vdd vdd sky130_fd_pr__pfet_01v8 w={out_w} l={out_l}

* Replica of the second stage's gate level, carrying an nfet diode that sets the nulling gate
xmp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1
xmq pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
xmg gate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1
xmr gate gate replica vss sky130_fd_pr__nfet_01v8 w={replica_w} l={null_l}
xm6r replica replica vdd vdd sky130_fd_pr__pfet_01v8 w={out_w / 8} l={out_l}
xms replica ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2

* Miller capacitor through a nulling nfet with the replica's overdrive
xmz n1 gate nz vss sky130_fd_pr__nfet_01v8 w={null_w} l={null_l}
xcc nz out sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m={cc_units}
.ends
