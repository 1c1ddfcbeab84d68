* Offset bench: input offset of {{ cell }} in unity gain at {{ common_mode }} V with the {{ load }} load

vsupply vdd 0 {vdd}
ibias vdd bias {{ bias }}
vin inp 0 dc {{ common_mode }}
xdut vdd 0 bias inp out out {{ cell }}
cload out 0 {{ load }}

* Solve with KLU, which is faster on the extracted OTA
.option klu

.control
set num_threads=1
op
let vos_mv = (v(out) - v(inp)) * 1000
print vos_mv
.endc
.end
