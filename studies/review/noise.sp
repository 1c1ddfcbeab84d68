* Input-referred noise of the Miller stand-in in unity gain, 64 and 128 cycle bands
.include models.spice
.include miller_stand_in.spice
.temp 27
.param pair_w=10 pair_l=1
vdd vdd 0 1.8
vin inp 0 dc 0.9 ac 1
xota vdd inp out out miller_stand_in wp={pair_w} lp={pair_l} wl={pair_w} ll={pair_l}
cload out 0 1p

.control
set num_threads=1
noise v(out) vin dec 100 1 8k
let vn_8k_uv = inoise_total * 1e6
print vn_8k_uv

* Integrate the same spectrum again as a check on the total
setplot previous
let vn_8k_check_uv = sqrt(vecmax(integ(inoise_spectrum ^ 2))) * 1e6
print vn_8k_check_uv
noise v(out) vin dec 100 1 4k
let vn_4k_uv = inoise_total * 1e6
print vn_4k_uv

* Repeat with four times the area of the pair and the mirror
alterparam pair_w = 20
alterparam pair_l = 2
reset
noise v(out) vin dec 100 1 4k
let vn_4k_area4_uv = inoise_total * 1e6
print vn_4k_area4_uv
.endc
.end
