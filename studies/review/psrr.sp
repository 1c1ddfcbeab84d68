* Supply rejection of the Miller stand-in in unity gain
.include models.spice
.include miller_stand_in.spice
.temp 27
vdd vdd 0 dc 1.8 ac 1
vin inp 0 dc 0.9
xota vdd inp out out miller_stand_in
cload out 0 1p

.control
set num_threads=1
op
let pair_gm_us = @m.xota.xm2.msky130_fd_pr__nfet_01v8[gm] * 1e6
print pair_gm_us
ac dec 50 1 100meg
let rejection = -db(v(out))
meas ac psrr_100khz_db find rejection at=100k
meas ac psrr_1mhz_db find rejection at=1meg
.endc
.end
