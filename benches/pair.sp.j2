* Pair bench: input offset of {{ cell }} loaded by the mirror {{ load }}, as the input that balances its drains

* Supplies, tail current and common mode
vdd vdd 0 {vdd}
vss vss 0 0
itail s 0 dc {{ tail }}u
vcm cm 0 dc {{ common_mode }}

* Input ga minus gb, swept around zero
vdiff ga cm dc 0

xdut da db ga cm s vss {{ cell }}
xload da db vdd {{ load }}

.control
set num_threads=1
dc vdiff {{ -span }}m {{ span }}m {{ step }}m
let unbalance = v(db) - v(da)
meas dc vos_v when unbalance=0
let vos_mv = vos_v * 1000
print vos_mv
.endc
.end
