* Transconductor slowed in the last held step
.subckt ota vdd vss ibias inp inn out
rbias ibias vss 100k

* Transconductance of 100 uS, halved from 6790 ns on
vtransconductance weight vss pwl(0 100u 6790n 100u 6791n 50u)
bstage vss out i = v(weight) * v(inp, inn)
routput out vss 1g
.ends
