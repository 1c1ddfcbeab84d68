* Conductance per um of one switch finger at ss_cold near mid-scale
.include models.spice
.temp -40
.param n_width=2 p_width=2
vdd vdd 0 1.71
vlevel level 0 0.94

* Nfet finger with 10 mV across it
vn_high n_a level 0.005
vn_low level n_b 0.005
xn n_a vdd n_b 0 sky130_fd_pr__nfet_01v8 w={n_width} l=0.15

* Pfet finger with 10 mV across it
vp_high p_a level 0.005
vp_low level p_b 0.005
xp p_a 0 p_b vdd sky130_fd_pr__pfet_01v8 w={p_width} l=0.15

.control
set num_threads=1
foreach width 2 3 4 5
  alterparam n_width = $width
  alterparam p_width = $width
  reset
  op
  let n_us_per_um = abs(i(vn_high)) / 0.01 / $width * 1e6
  let p_us_per_um = abs(i(vp_high)) / 0.01 / $width * 1e6
  echo "nfet_us_per_um_at_$width = $&n_us_per_um"
  echo "pfet_us_per_um_at_$width = $&p_us_per_um"
end
.endc
.end
