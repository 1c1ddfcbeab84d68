* Supply rejection bench: {{ cell }} in unity gain at {{ common_mode }} V with AC on vdd

vsupply vdd 0 dc {vdd} ac 1
ibias vdd bias {{ bias }}
vin inp 0 dc {{ common_mode }}
xdut vdd 0 bias inp out out {{ cell }}
cload out 0 {{ load }}

* Solve with KLU, which is faster on the extracted OTA
.option klu

.control
set num_threads=1
op
ac dec {{ points }} 10k 10meg
let rejection = -db(v(out))
meas ac psrr_100khz_db find rejection at=100k > /dev/null
meas ac psrr_1mhz_db find rejection at=1meg > /dev/null
print psrr_1mhz_db
print psrr_100khz_db
.endc
.end
