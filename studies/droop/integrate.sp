* Held integration phase, current into the virtual ground from each element at three output levels
.include models.spice
.include extracted.spice

* Supply, bias and the levels held by sources
vsupply vdd 0 {vdd}
ibias vdd bias 5u
vcommon vcm 0 0.9
vground sum 0 0.9
voutput out 0 0.9
vinput vin 0 0.9
vlevel vdac 0 0.9

* Probes between each element and its node
vprobe_ota sum ota_inn 0
vprobe_cf sum cf_tb 0
vprobe_top_sum sum top_sum 0
vprobe_reset sum reset_sum 0
vprobe_top_vcm top top_vcm 0

* The accumulator in phi2, with Cs on the virtual ground through the closed top-plate switch
xota vdd 0 bias vcm ota_inn out ota
xcaps top bottom cf_tb out 0 cap_array_l
xtop_vcm vcm top_vcm 0 vdd vdd 0 tgate_l
xtop_sum top top_sum vdd 0 vdd 0 tgate_l
xbottom_vin bottom vin 0 vdd vdd 0 tgate_l
xbottom_vdac bottom vdac vdd 0 vdd 0 tgate_l
xreset reset_sum out 0 vdd vdd 0 tgate_long

* The library's tgate_l in the reset switch's place, on a virtual ground of its own
vreference sum_l 0 0.9
vprobe_tgate_l sum_l tgate_l_sum 0
xreset_tgate_l tgate_l_sum out 0 vdd vdd 0 tgate_l

.control
set num_threads=1

* Total with the default gmin of the benches
dc voutput 0.3 1.5 0.6
let standard = -(i(vprobe_reset) + i(vprobe_top_sum) + i(vprobe_cf) + i(vprobe_ota)) * 1e12
set standard_plot = $curplot

* Lower gmin, since ngspice puts 1 pS across every junction and that current is no leak of the devices
option gmin=1e-15
dc voutput 0.3 1.5 0.6

* Currents into the virtual ground in pA, and the part of the closed switch's that is its own
let reset = -i(vprobe_reset) * 1e12
let reference = -i(vprobe_tgate_l) * 1e12
let top_vcm = -i(vprobe_top_vcm) * 1e12
let top_sum = -i(vprobe_top_sum) * 1e12 - top_vcm
let cf = -i(vprobe_cf) * 1e12
let amplifier = -i(vprobe_ota) * 1e12
let total = reset + top_vcm + top_sum + cf + amplifier

let index = 0
foreach level low mid high
  let reset_{$level}_pa = reset[index]
  let tgate_l_reset_{$level}_pa = reference[index]
  let top_vcm_{$level}_pa = top_vcm[index]
  let top_sum_{$level}_pa = top_sum[index]
  let cf_{$level}_pa = cf[index]
  let ota_{$level}_pa = amplifier[index]
  let total_{$level}_pa = total[index]
  let gmin_total_{$level}_pa = {$standard_plot}.standard[index]
  print reset_{$level}_pa tgate_l_reset_{$level}_pa top_vcm_{$level}_pa top_sum_{$level}_pa cf_{$level}_pa ota_{$level}_pa total_{$level}_pa gmin_total_{$level}_pa
  let index = index + 1
end
.endc
.end
