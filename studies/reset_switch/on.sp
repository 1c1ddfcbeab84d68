* Largest on-resistance of each reset switch candidate over inputs of 0.3 V to 1.5 V
.include models.spice
.include library.spice
.include candidates.spice

* Gates driven from vdd of the corner
vsupply vdd 0 {vdd}

* Input level with 10 mV across each switch
vlevel level 0 dc 0.9
vhigh_candidate a_candidate level dc 0.005
vlow_candidate level b_candidate dc 0.005
xcandidate a_candidate b_candidate vdd 0 vdd 0 candidate

* Library cells on their schematic, against the candidates of the same sizes
vhigh_tgate_l a_tgate_l level dc 0.005
vlow_tgate_l level b_tgate_l dc 0.005
xtgate_l a_tgate_l b_tgate_l vdd 0 vdd 0 tgate_l
vhigh_tgate_long a_tgate_long level dc 0.005
vlow_tgate_long level b_tgate_long dc 0.005
xtgate_long a_tgate_long b_tgate_long vdd 0 vdd 0 tgate_long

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
  dc vlevel 0.3 1.5 0.01

  * Largest resistance and its input level
  let ron = 0.01 / abs(i(vhigh_candidate))
  let ron_max = vecmax(ron)
  let worst = 0
  let index = 0
  while index < length(ron)
    if ron[index] >= ron_max
      let worst = index
    end
    let index = index + 1
  end
  let vin_worst = v(level)[worst]
  echo "ron_max_ohm_$name = $&ron_max"
  echo "vin_worst_v_$name = $&vin_worst"

  * Library cells once, at the first candidate's run
  if $position = 1
    let ron_tgate_l = vecmax(0.01 / abs(i(vhigh_tgate_l)))
    let ron_tgate_long = vecmax(0.01 / abs(i(vhigh_tgate_long)))
    echo "ron_max_ohm_tgate_l = $&ron_tgate_l"
    echo "ron_max_ohm_tgate_long = $&ron_tgate_long"
  end
end
.endc
.end
