* One-pole transconductor in place of a candidate OTA
.csparam cc_units=1
.csparam cascode=0

.subckt ota vdd vss ibias inp inn out
gstage vss out inp inn 100u
routput out vss 1g
rbias ibias vss 100k
.ends
