* Conductance of one finger at ss_cold just below, at and above the 0.18 um edge of the kit's length bins
.include models.spice

* Gates driven from vdd of the corner, 10 mV across each finger near the worst input level
vsupply vdd 0 {vdd}
vlevel level 0 dc 0.93
vp_below p_below level dc 0.01
xp_below level 0 p_below vdd sky130_fd_pr__pfet_01v8 w=2 l=0.1795
vp_at p_at level dc 0.01
xp_at level 0 p_at vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18
vp_above p_above level dc 0.01
xp_above level 0 p_above vdd sky130_fd_pr__pfet_01v8 w=2 l=0.19
vn_below n_below level dc 0.01
xn_below level vdd n_below 0 sky130_fd_pr__nfet_01v8 w=4 l=0.1795
vn_at n_at level dc 0.01
xn_at level vdd n_at 0 sky130_fd_pr__nfet_01v8 w=4 l=0.18
vn_above n_above level dc 0.01
xn_above level vdd n_above 0 sky130_fd_pr__nfet_01v8 w=4 l=0.19

.control
set num_threads=1
op
foreach place below at above
  let pfet = abs(i(vp_{$place})) / 0.01 * 1e6
  let nfet = abs(i(vn_{$place})) / 0.01 * 1e6
  echo "pfet_us_$place = $&pfet"
  echo "nfet_us_$place = $&nfet"
end
.endc
.end
