* Switch bench: largest on-resistance of {{ cell }} over inputs of {{ low }} V to {{ high }} V

* Supplies and gates, both from vdd of the corner
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
venb en_b 0 0

* Input level with 10 mV across the switch
vlevel level 0 dc 0.9
vhigh a level dc {{ step / 2 }}
vlow level b dc {{ step / 2 }}

xdut a b en en_b vdd vss {{ cell }}

.control
set num_threads=1
dc vlevel {{ low }} {{ high }} {{ increment }}
let ron = {{ step }} / abs(i(vhigh))
let ron_max_ohm = vecmax(ron)
let ron_low_ohm = ron[0]
let ron_high_ohm = ron[length(ron) - 1]

* Find the input level of the largest resistance
let index = 0
let worst = 0
while index < length(ron)
  if ron[index] >= ron_max_ohm
    let worst = index
  end
  let index = index + 1
end
let vin_worst_v = v(level)[worst]
print ron_max_ohm
print vin_worst_v
print ron_low_ohm
print ron_high_ohm
.endc
.end
