* Mirror bench: error of the 1:{{ ratio }} ratio of {{ cell }} at {{ current }} uA with equal drain voltages

* Reference current into the diode
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd in dc {{ current }}u

* Output held at the diode's voltage, its current read through vsense
ehold hold 0 in 0 1
vsense hold out dc 0

xdut in out vss {{ cell }}

.control
set num_threads=1
op
let iout_ua = i(vsense) * 1e6
let ratio_err_pct = (iout_ua / ({{ ratio }} * {{ current }}) - 1) * 100
let vgs_v = v(in)
print ratio_err_pct
print iout_ua
print vgs_v
.endc
.end
