* Stand-in OTA with its worst figures first
.param cc_units=1
.csparam cc_units={cc_units}
.csparam cascode=0
.csparam pair_area_um2=32
.csparam mirror_area_um2=0

.subckt ota vdd vss ibias inp inn out
rbias ibias vss 100k

* Input noise and input capacitance
* The 2 pF at inn halves the feedback of the hold network, so the reset network crosses highest.
rnoise inp sense 10k
cinput inn vss 2p

* First stage of 100 uS into 8 pF
* Its resistance follows a copy of the stage level that a 1e6 s filter holds still at 1 Hz,
* so each output level's gain is 100 uS times the resistance there.
gstage vss stage sense inn 100u
cstage stage vss 8p
ecopy copy vss stage vss 1
rslow copy slow 1meg
cslow slow vss 1
bload stage slow i = v(stage, slow) / (10meg * (1 - 1.5 * (v(slow) - 0.9)^2 + 0.2 * (v(slow) - 0.9)))

* Weak supply coupling
* It keeps the follower's output from the supply finite for the rejection figures.
csupply vdd stage 1f

* Poles at 2.41 MHz and 199 MHz
epole drive_pole vss stage vss 1
rpole drive_pole pole 1k
cpole pole vss 66p
efar drive_far vss pole vss 1
rfar drive_far far 1k
cfar far vss 0.8p

* Output of 10 Ohm
eoutput drive vss far vss 1
routput drive out 10

* Devices that the bench reads, carrying no signal
* xm1, xm2 and xm5 share gate, source and body and differ in their drains alone.
vgate gate vss 0.8
vdrain1 drain1 vss 0.5
vdrain2 drain2 vss 0.9
vdrain5 drain5 vss 0.7
xm1 drain1 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2
xm2 drain2 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2
xm5 drain5 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2
vgate6 vdd gate6 0.8
vdrain6 vdd drain6 0.7
xm6 drain6 gate6 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
.ends
