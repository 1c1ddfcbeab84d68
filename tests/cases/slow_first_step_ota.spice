* Transconductor slowed in the first held step
.subckt ota vdd vss ibias inp inn out
rbias ibias vss 100k

* Transconductance of 100 uS, halved from 390 ns to 2390 ns
vtransconductance weight vss pwl(0 100u 390n 100u 391n 50u 2390n 50u 2391n 100u)
bstage vss out i = v(weight) * v(inp, inn)
routput out vss 1g
.ends
