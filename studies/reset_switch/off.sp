* Current of each open reset switch candidate into its terminal a at 0.9 V, with b at 1.5 V and at 0.3 V
.include models.spice
.include candidates.spice

* Supplies, with both gates holding the switch open from vdd of the corner
vsupply vdd 0 {vdd}

* Terminal a at the level through one source for each device, and b at the output level
vnfet a_nfet 0 dc 0.9
vpfet a_pfet 0 dc 0.9
voutput b 0 dc 1.5
xn b 0 a_nfet 0 sky130_fd_pr__nfet_01v8 w={n_width} l={length} m={n_fingers}
+ as={n_as} ad={n_ad} ps={n_ps} pd={n_pd}
xp b vdd a_pfet vdd sky130_fd_pr__pfet_01v8 w={p_width} l={length} m={p_fingers}
+ as={p_as} ad={p_ad} ps={p_ps} pd={p_pd}

* Lower gmin and abstol, since the default gmin of 1 pS across every junction
* passes about 1 pA for each finger on a, as much as the leakage of a balanced switch
.option gmin=1e-18 abstol=1e-18

.control
set num_threads=1

* Candidates named by nfet fingers and finger width in um, pfet fingers and finger width, and length in nm
set names = ( n6x4_p19x2_l150 n6x4_p19x2_l190 n6x4_p19x2_l500 n29x4_p93x2_l500 n3x4_p19x2_l500 n3x4_p23x2_l150 )
set names = ( $names n3x4_p21x2_l170 n3x4_p23x2_l170 n3x4_p25x2_l190 n3x4_p31x2_l190 n5x4_p33x2_l190 )
set names = ( $names n5x4_p37x2_l190 n5x4_p41x2_l190 n5x4_p37x2_l200 )
set n_fingers = ( 6 6 6 29 3 3 3 3 3 3 5 5 5 5 )
set n_widths = ( 4 4 4 4 4 4 4 4 4 4 4 4 4 4 )
set p_fingers = ( 19 19 19 93 19 23 21 23 25 31 33 37 41 37 )
set p_widths = ( 2 2 2 2 2 2 2 2 2 2 2 2 2 2 )
set lengths = ( 0.15 0.19 0.5 0.5 0.5 0.15 0.17 0.17 0.19 0.19 0.19 0.19 0.19 0.2 )

* Counter kept in its own plot, since each analysis opens a new one
setplot new
set results = $curplot
let count = 0
foreach name $names
  setplot $results
  let count = count + 1
  set position = "$&count"
  alterparam n_fingers = $n_fingers[$position]
  alterparam n_width = $n_widths[$position]
  alterparam p_fingers = $p_fingers[$position]
  alterparam p_width = $p_widths[$position]
  alterparam length = $lengths[$position]
  reset

  * Current that each device drives into the sources on a, at b low and then high
  dc voutput 0.3 1.5 1.2
  let nfet = (i(vnfet)[1]) * 1e12
  let pfet = (i(vpfet)[1]) * 1e12
  let high = nfet + pfet
  let low = (i(vnfet)[0] + i(vpfet)[0]) * 1e12
  echo "leak_high_pa_$name = $&high"
  echo "leak_low_pa_$name = $&low"
  echo "nfet_high_pa_$name = $&nfet"
  echo "pfet_high_pa_$name = $&pfet"
end
.endc
.end
