* Loop bench: least phase margin of {{ cell }} in the two reset networks, the hold network and the integration network with the {{ load }} load
{% include "integrator.spice.j2" %}

vsupply vdd 0 {vdd}
vcommon vcm 0 {{ common_mode }}

* Reset: unity gain through the rst switch
* Phase order: phi1 phi1_b phi2 phi2_b phi1d phi1d_b phi2d phi2d_b rst rst_b
ibias_reset vdd bias_reset {{ bias }}
xreset vdd 0 bias_reset vcm vcm vcm sum_reset oo_reset out_reset vdd 0 0 vdd vdd 0 0 vdd vdd 0 integrator
vprobe_reset oo_reset out_reset dc 0 ac 0
iprobe_reset 0 out_reset dc 0 ac 0
cload_reset out_reset 0 {{ load }}

* Reset with phi2 closed, as in the first period: Cs to vdac hangs on the output through the rst switch
ibias_reset_phi2 vdd bias_reset_phi2 {{ bias }}
xreset_phi2 vdd 0 bias_reset_phi2 vcm vcm vcm sum_reset_phi2 oo_reset_phi2 out_reset_phi2 0 vdd vdd 0 0 vdd vdd 0 vdd 0 integrator
vprobe_reset_phi2 oo_reset_phi2 out_reset_phi2 dc 0 ac 0
iprobe_reset_phi2 0 out_reset_phi2 dc 0 ac 0
cload_reset_phi2 out_reset_phi2 0 {{ load }}

* Hold: Cf alone, with the top plate of Cs on vcm
* The 10 GOhm path sets the level of the virtual ground, far below every pole
ibias_hold vdd bias_hold {{ bias }}
xhold vdd 0 bias_hold vcm vcm vcm sum_hold oo_hold out_hold vdd 0 0 vdd vdd 0 0 vdd 0 vdd integrator
vprobe_hold oo_hold out_hold dc 0 ac 0
iprobe_hold 0 out_hold dc 0 ac 0
cload_hold out_hold 0 {{ load }}
rdc_hold sum_hold out_hold 10g

* Integration: Cs through its switches between the virtual ground and vdac
ibias_integrate vdd bias_integrate {{ bias }}
xintegrate vdd 0 bias_integrate vcm vcm vcm sum_integrate oo_integrate out_integrate 0 vdd vdd 0 0 vdd vdd 0 0 vdd integrator
vprobe_integrate oo_integrate out_integrate dc 0 ac 0
iprobe_integrate 0 out_integrate dc 0 ac 0
cload_integrate out_integrate 0 {{ load }}
rdc_integrate sum_integrate out_integrate 10g

* Solve with KLU, which is faster on the extracted OTA
.option klu

.control
set num_threads=1

* Results gathered in their own plot
setplot new
set results = $curplot
let margins = vector(4)
let crossovers = vector(4)
let index = 0
let measured = 0

* Loop gain by voltage and then by current injection at the OTA output (Tian)
op
alter vprobe_reset acmag=1
alter vprobe_reset_phi2 acmag=1
alter vprobe_hold acmag=1
alter vprobe_integrate acmag=1
ac dec {{ points }} {{ start }} {{ stop }}
set by_voltage = $curplot
alter vprobe_reset acmag=0
alter vprobe_reset_phi2 acmag=0
alter vprobe_hold acmag=0
alter vprobe_integrate acmag=0
alter iprobe_reset acmag=1
alter iprobe_reset_phi2 acmag=1
alter iprobe_hold acmag=1
alter iprobe_integrate acmag=1
ac dec {{ points }} {{ start }} {{ stop }}

* Phase margin at the first 0 dB crossing of each network
* A failed measure leaves its old vector in place, so each is removed first and counts only once found.
foreach network reset reset_phi2 hold integrate
  let voltage_ratio = -{$by_voltage}.v(oo_{$network}) / {$by_voltage}.v(out_{$network})
  let current_ratio = -i(vprobe_{$network}) / (1 + i(vprobe_{$network}))
  let loop_gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
  let loop_db = db(loop_gain)
  let loop_phase = cph(loop_gain) * 180 / pi
  unlet crossover phase_at_crossover
  meas ac crossover when loop_db=0 fall=1 > /dev/null
  meas ac phase_at_crossover find loop_phase when loop_db=0 fall=1 > /dev/null
  let {$results}.margins[{$results}.index] = 180 + phase_at_crossover
  let {$results}.crossovers[{$results}.index] = crossover
  let {$results}.measured = {$results}.measured + (phase_at_crossover * 0 + crossover * 0 + 1)
  let {$results}.index = {$results}.index + 1
end

* Figures
setplot $results
let pm_reset_deg = margins[0]
let pm_reset_phi2_deg = margins[1]
let pm_hold_deg = margins[2]
let pm_integrate_deg = margins[3]
let pm_deg = vecmin(margins)
let ugf_mhz = crossovers[0] / 1e6
let crossover_reset_phi2_mhz = crossovers[1] / 1e6
let crossover_hold_mhz = crossovers[2] / 1e6
let crossover_integrate_mhz = crossovers[3] / 1e6
* Print nothing unless all four networks were measured
if measured = 4
  print pm_reset_deg
  print pm_reset_phi2_deg
  print pm_hold_deg
  print pm_integrate_deg
  print pm_deg
  print ugf_mhz
  print crossover_reset_phi2_mhz
  print crossover_hold_mhz
  print crossover_integrate_mhz
end
.endc
.end
