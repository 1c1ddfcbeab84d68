# Sign-off configuration of the datasheet's test run: three corners and six rows
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"

[[bench]]
name = "settle"
deck = "build/benches/settle.sp"
cell = "accumulator"

[[bench]]
name = "ac"
deck = "build/benches/ac.sp"
cell = "ota"

[[bench]]
name = "loop"
deck = "build/benches/loop.sp"
cell = "ota"

[[bench]]
name = "offset"
deck = "build/benches/offset.sp"
cell = "ota"

[[bench]]
name = "psrr"
deck = "build/benches/psrr.sp"
cell = "ota"

[[spec]]
name = "dc_gain"
figure = "ac.gain_db"
cell = "ota"
min = 66
unit = "dB"
about = "open-loop gain at an output of 0.9 V"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
cell = "ota"
min = 55
unit = "deg"
about = "least margin of the networks"

[[spec]]
name = "settling"
figure = "settle.settle_ns"
cell = "accumulator"
max = 400
unit = "ns"
about = "to 0.01% of a full-scale output step"

[[spec]]
name = "area"
figure = "accumulator.area_um2"
max = 30000
unit = "um2"
about = "the whole block"

[[spec]]
name = "offset"
figure = "offset.vos_mv"
cell = "ota"
min = -5
max = 5
unit = "mV"
samples = 5
statistic = "3sigma"
stretch = true
about = "input offset, mean plus and minus three sigma over 5 fixed seeds"

[[spec]]
name = "psrr"
figure = "psrr.psrr_1mhz_db"
cell = "ota"
min = 40
unit = "dB"
stretch = true
about = "supply rejection at 1 MHz"
