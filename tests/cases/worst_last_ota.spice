* Stand-in OTA with its worst figures last
.param cc_units=1
.csparam cc_units={cc_units}
.csparam cascode=0
.csparam pair_area_um2=32
.csparam mirror_area_um2=0

.subckt ota vdd vss ibias inp inn out
rbias ibias vss 100k

* Input noise
rnoise inp sense 10k
einput difference vss sense inn 1

* Lag doublet from 707 kHz to 3.54 MHz
* It takes more phase at the integration network's crossover near 2.2 MHz than at the others' near 4 MHz.
rlag difference lag 4k
rzero lag zero 1k
czero zero vss 45p

* Weak supply coupling
* It keeps the follower's output from the supply finite for the rejection figures.
csupply vdd lag 1f

* Two poles at 99.5 MHz
efar1 drive_far1 vss lag vss 1
rfar1 drive_far1 far1 1k
cfar1 far1 vss 1.6p
efar2 drive_far2 vss far1 vss 1
rfar2 drive_far2 far2 1k
cfar2 far2 vss 1.6p

* Output stage of 100 uS into the load
* Its resistance follows a copy of the output level that a 1e6 s filter holds still at 1 Hz,
* so each output level's gain is 100 uS times the resistance there.
gstage vss out far2 vss 100u
ecopy copy vss out vss 1
rslow copy slow 1meg
cslow slow vss 1
bload out slow i = v(out, slow) / (10meg * (1 - 1.5 * (v(slow) - 0.9)^2 - 0.3 * (v(slow) - 0.9)))

* Devices that the bench reads, carrying no signal
* xm1, xm2 and xm5 share gate, source and body and differ in their drains alone.
vgate gate vss 0.8
vdrain1 drain1 vss 0.9
vdrain2 drain2 vss 0.5
vdrain5 drain5 vss 0.7
xm1 drain1 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2
xm2 drain2 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2
xm5 drain5 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2
vgate6 vdd gate6 0.8
vdrain6 vdd drain6 0.7
xm6 drain6 gate6 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
.ends
