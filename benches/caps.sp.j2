* Caps bench: ratio of the two groups of {{ cell }} from AC currents at {{ frequency }} Hz

* Plates at half the supply, where the accumulator holds them
vsupply supply 0 {vdd}
ecommon common 0 supply 0 0.5

* Drive one group's bottom plate in each copy and read the current into its top plate
vdrivea bottoma common dc 0 ac 1
vsensea topa common dc 0
vothera othertopa common dc 0
vbottomb bottomb common dc 0
xgroupa topa bottoma othertopa bottomb 0 {{ cell }}

vdriveb bottomb2 common dc 0 ac 1
vsenseb topb common dc 0
votherb othertopb common dc 0
vbottoma bottoma2 common dc 0
xgroupb othertopb bottoma2 topb bottomb2 0 {{ cell }}

.control
set num_threads=1
ac lin 1 {{ frequency }} {{ frequency }}
let ca_ff = imag(i(vsensea)) / (2 * pi * {{ frequency }}) * 1e15
let cb_ff = imag(i(vsenseb)) / (2 * pi * {{ frequency }}) * 1e15
let ratio = cb_ff / ca_ff
let ratio_err_pct = (ratio / ({{ units_b }} / {{ units_a }}) - 1) * 100
print ratio_err_pct
print ca_ff
print cb_ff
print ratio
.endc
.end
