* Plain two-stage Miller OTA at the plan's figures, a stand-in for review studies
* The bias current, Rz and Cc are ideal here. This cell is never signed off.
.subckt miller_stand_in vdd inp inn out wp=10 lp=1 wl=10 ll=1 rz=2k cc=1p
ib vdd nb 5u

* Bias mirror, tail 1:2 and sink 1:8
xmb nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
xm5 tail nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=2
xm7 out nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=8

* Input pair into a PMOS mirror
xm1 d1 inn tail 0 sky130_fd_pr__nfet_01v8 w={wp} l={lp}
xm2 n1 inp tail 0 sky130_fd_pr__nfet_01v8 w={wp} l={lp}
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w={wl} l={ll}
xm4 n1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w={wl} l={ll}

* Second stage with its source on vdd
xm6 out n1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 m=8

* Miller capacitor with nulling resistor
rz n1 nz {rz}
cc nz out {cc}
.ends
