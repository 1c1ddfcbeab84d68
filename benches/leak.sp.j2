* Leakage bench: current of the open {{ cell }} into its terminal a at {{ level }} V, with b at {{ high }} V and at {{ low }} V

* Supplies, with both gates holding the switch open from vdd of the corner
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 0
venb en_b 0 {vdd}

* Terminal a held at the level, b swept to both output levels
vlevel a 0 dc {{ level }}
voutput b 0 dc {{ high }}

xdut a b en en_b vdd vss {{ cell }}

* Lower gmin and abstol, since the default gmin of 1 pS across every junction
* passes about 1 pA for each finger on a, as much as the leakage of a balanced switch
.option gmin=1e-18 abstol=1e-18

.control
set num_threads=1

* Current that the switch drives into the source on a, at b low and then high
dc voutput {{ low }} {{ high }} {{ high - low }}
let leak_low_pa = i(vlevel)[0] * 1e12
let leak_high_pa = i(vlevel)[1] * 1e12

* Take the larger magnitude of the two senses
let leak_max_pa = abs(leak_low_pa)
if abs(leak_high_pa) > leak_max_pa
  let leak_max_pa = abs(leak_high_pa)
end
print leak_high_pa
print leak_low_pa
print leak_max_pa
.endc
.end
