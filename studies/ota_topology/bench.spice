* OTA topology small-signal benches
.include integrator.spice
.param vcm=0.9

vsupply vdd 0 {vdd}
vcommon vcm 0 {vcm}
btemperature celsius 0 v=temper

* Loop-gain probes in the reset, hold and integration networks, each with the 1 pF load
* Phase order: phi1 phi1_b phi2 phi2_b phi1d phi1d_b phi2d phi2d_b rst rst_b
ibias_reset vdd bias_reset 5u
xreset vdd 0 bias_reset vcm vcm vcm sum_reset oo_reset out_reset vdd 0 0 vdd vdd 0 0 vdd vdd 0 integrator
vprobe_reset oo_reset out_reset dc 0 ac 0
iprobe_reset 0 out_reset dc 0 ac 0
cload_reset out_reset 0 1p

* Hold the capacitor-coupled virtual ground at its level through 10 GOhm, far below every pole
ibias_hold vdd bias_hold 5u
xhold vdd 0 bias_hold vcm vcm vcm sum_hold oo_hold out_hold vdd 0 0 vdd vdd 0 0 vdd 0 vdd integrator
vprobe_hold oo_hold out_hold dc 0 ac 0
iprobe_hold 0 out_hold dc 0 ac 0
cload_hold out_hold 0 1p
rdc_hold sum_hold out_hold 10g

ibias_integrate vdd bias_integrate 5u
vdac_integrate dac_integrate 0 dc {vcm} ac 0
xintegrate vdd 0 bias_integrate vcm vcm dac_integrate sum_integrate oo_integrate out_integrate 0 vdd vdd 0 0 vdd vdd 0 0 vdd integrator
vprobe_integrate oo_integrate out_integrate dc 0 ac 0
iprobe_integrate 0 out_integrate dc 0 ac 0
cload_integrate out_integrate 0 1p
rdc_integrate sum_integrate out_integrate 10g

* Open loop, held at an output level by a servo that is open above a few microhertz
ibias_open vdd bias_open 5u
vin_open inp_open 0 dc {vcm} ac 0
xopen vdd 0 bias_open inp_open inn_open out_open ota
voffset out_open servo dc 0
lservo servo inn_open 1g
cservo inn_open 0 1
cload_open out_open 0 1p

* Unity-gain follower on its own supply, for supply rejection, noise and supply current
vsupply_follow vdd_follow 0 {vdd} ac 0
ibias_follow vdd_follow bias_follow 5u
vin_follow inp_follow 0 dc {vcm} ac 0
xfollow vdd_follow 0 bias_follow inp_follow out_follow out_follow ota
cload_follow out_follow 0 1p

* Capacitors at this corner, from their AC currents at 1 MHz
vdrive_cs drive_cs 0 dc 0 ac 1
vsense_cs sense_cs 0 dc 0
xmeasure_cs sense_cs drive_cs free_top free_bottom 0 capacitors
rfree_top free_top 0 1
rfree_bottom free_bottom 0 1
vdrive_cc drive_cc 0 dc 0 ac 1
vsense_cc sense_cc 0 dc 0
xmeasure_cc sense_cc drive_cc sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m={cc_units}

.control
set num_threads=1

* Results gathered in one plot
setplot new
set results = $curplot
let gains = vector(13)
let margins = vector(3)
let crossovers = vector(3)
let gain_margins = vector(3)
let index = 0
let kelvin = 0
let idd_ua = 0
let pair_gm_us = 0
let output_gm_us = 0
let offset_mv = 0
let cs_pf = 0
let cc_pf = 0
let pair_margin_v = 0
let cascode_margin_v = 0
let tail_margin_v = 0
let output_margin_v = 0
let psrr_100khz_db = 0
let psrr_1mhz_db = 0
let vn_4k_uv = 0
let vn_8k_uv = 0
let vn_500k_uv = 0
let vn_sampled_uv = 0
let vn_switches_uv = 0
let vn_sampled_pair_uv = 0
let pair_channel_nv = 0

* Operating point, supply current and capacitors
op
let {$results}.kelvin = v(celsius) + 273.15
let {$results}.idd_ua = -i(vsupply_follow) * 1e6
let {$results}.pair_gm_us = @m.xfollow.xm2.msky130_fd_pr__nfet_01v8[gm] * 1e6
let {$results}.output_gm_us = @m.xfollow.xm6.msky130_fd_pr__pfet_01v8[gm] * 1e6
let {$results}.offset_mv = (v(out_follow) - v(inp_follow)) * 1e3
ac lin 1 1meg 1meg
let {$results}.cs_pf = imag(i(vsense_cs)) / (2 * pi * 1e6) * 1e12
let {$results}.cc_pf = imag(i(vsense_cc)) / (2 * pi * 1e6) * 1e12
alter vdrive_cs acmag=0
alter vdrive_cc acmag=0

* Gain at each output level from 0.3 V to 1.5 V, and the drain-source margins at 1.5 V
foreach shift -0.6 -0.5 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5 0.6
  alter voffset dc = $shift
  op
  alter vin_open acmag=1
  ac lin 1 1 1
  alter vin_open acmag=0
  let {$results}.gains[{$results}.index] = db(v(out_open))
  let {$results}.index = {$results}.index + 1
end
let sides = vector(2)
let sides[0] = abs(@m.xopen.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xopen.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let sides[1] = abs(@m.xopen.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xopen.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let {$results}.pair_margin_v = vecmin(sides)
let {$results}.tail_margin_v = abs(@m.xopen.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xopen.xm5.msky130_fd_pr__nfet_01v8[vdsat])
let {$results}.output_margin_v = abs(@m.xopen.xm6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xopen.xm6.msky130_fd_pr__pfet_01v8[vdsat])
if cascode > 0
  let {$results}.cascode_margin_v = abs(@m.xopen.xm2c.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xopen.xm2c.msky130_fd_pr__nfet_01v8[vdsat])
end
alter voffset dc = 0

* Loop gain of each network by voltage and then current injection at the OTA output, with its
* phase margin and its gain margin where the phase first reaches -180 deg
op
alter vprobe_reset acmag=1
alter vprobe_hold acmag=1
alter vprobe_integrate acmag=1
ac dec 50 1k 1g
set by_voltage = $curplot
alter vprobe_reset acmag=0
alter vprobe_hold acmag=0
alter vprobe_integrate acmag=0
alter iprobe_reset acmag=1
alter iprobe_hold acmag=1
alter iprobe_integrate acmag=1
ac dec 50 1k 1g
alter iprobe_reset acmag=0
alter iprobe_hold acmag=0
alter iprobe_integrate acmag=0
let {$results}.index = 0
foreach network reset hold integrate
  let voltage_ratio = -{$by_voltage}.v(oo_{$network}) / {$by_voltage}.v(out_{$network})
  let current_ratio = -i(vprobe_{$network}) / (1 + i(vprobe_{$network}))
  let loop_gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
  let loop_db = db(loop_gain)
  let loop_phase = cph(loop_gain) * 180 / pi
  meas ac crossover when loop_db=0 fall=1 > /dev/null
  meas ac phase_at_crossover find loop_phase when loop_db=0 fall=1 > /dev/null
  meas ac gain_at_reversal find loop_db when loop_phase=-180 cross=1 > /dev/null
  let {$results}.gain_margins[{$results}.index] = -gain_at_reversal
  let {$results}.margins[{$results}.index] = 180 + phase_at_crossover
  let {$results}.crossovers[{$results}.index] = crossover
  let {$results}.index = {$results}.index + 1
end

* Supply rejection of the follower
alter vsupply_follow acmag=1
ac dec 50 10k 10meg
let rejection = -db(v(out_follow))
meas ac rejection_100khz find rejection at=100k > /dev/null
meas ac rejection_1mhz find rejection at=1meg > /dev/null
let {$results}.psrr_100khz_db = rejection_100khz
let {$results}.psrr_1mhz_db = rejection_1mhz
alter vsupply_follow acmag=0

* Input-referred noise of the follower in the three bands
foreach band 4k 8k 500k
  noise v(out_follow) vin_follow dec 100 1 $band
  let {$results}.vn_{$band}_uv = inoise_total * 1e6
end

* Noise across Cs in the integration network, less that of the switches and of the DC path
noise v(xintegrate.top, xintegrate.bottom) vdac_integrate dec 50 10k 2g 1
let switches = onoise_total_rdc_integrate ^ 2
foreach switch xtop_vcm xtop_sum xbottom_vin xbottom_vdac xrst
  foreach finger 0 1 2 3 4 5
    set device = onoise_total.m.xintegrate.{$switch}.xn{$finger}.msky130_fd_pr__nfet_01v8
    let switches = switches + {$device} ^ 2
  end
  foreach finger 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
    set device = onoise_total.m.xintegrate.{$switch}.xp{$finger}.msky130_fd_pr__pfet_01v8
    let switches = switches + {$device} ^ 2
  end
end
let {$results}.vn_sampled_uv = sqrt(onoise_total ^ 2 - switches) * 1e6
let {$results}.vn_switches_uv = sqrt(switches) * 1e6
let pair_devices = {onoise_total.m.xintegrate.xota.xm1.msky130_fd_pr__nfet_01v8} ^ 2 + {onoise_total.m.xintegrate.xota.xm2.msky130_fd_pr__nfet_01v8} ^ 2
let {$results}.vn_sampled_pair_uv = sqrt(pair_devices) * 1e6

* Channel noise density of one pair device near 1 MHz, where the flicker part is small
noise v(xintegrate.top, xintegrate.bottom) vdac_integrate lin 3 900k 1.1meg 1
set device = onoise_total.m.xintegrate.xota.xm2.msky130_fd_pr__nfet_01v8.id
let {$results}.pair_channel_nv = sqrt({$device} ^ 2 / 200e3) * 1e9

* Converter input noise at N = 128 from kT/C, the sampled noise and the 4 kHz band
setplot $results
let pm_reset_deg = margins[0]
let pm_hold_deg = margins[1]
let pm_integrate_deg = margins[2]
let pm_deg = vecmin(margins)
let gain_margin_db = vecmin(gain_margins)
let crossover_integrate_mhz = crossovers[2] / 1e6
let gain_db = gains[6]
let gain_min_db = vecmin(gains)
let cycles = vector(128) + 1
let weighting = sqrt(mean(cycles * cycles) * 128) / (mean(cycles) * 128)
let ktc_term_uv = sqrt(2 * 1.380649e-23 * kelvin / (cs_pf * 1e-12)) * 1e6 * weighting
let sampled_term_uv = vn_sampled_uv * weighting
let band_term_uv = vn_4k_uv
let converter_uv = sqrt(ktc_term_uv ^ 2 + sampled_term_uv ^ 2 + band_term_uv ^ 2)
let converter_bits = ln(1.2 / (converter_uv * 1e-6 * sqrt(12))) / ln(2)

* Figures
print pair_margin_v
if cascode > 0
  print cascode_margin_v
end
print tail_margin_v
print output_margin_v
print gain_db
print gain_min_db
print pm_reset_deg
print pm_hold_deg
print pm_integrate_deg
print pm_deg
print gain_margin_db
print crossover_integrate_mhz
print psrr_1mhz_db
print psrr_100khz_db
print pair_gm_us
print output_gm_us
print cc_pf
print cs_pf
print vn_4k_uv
print vn_8k_uv
print vn_500k_uv
print vn_sampled_uv
print vn_sampled_pair_uv
print pair_channel_nv
print vn_switches_uv
print ktc_term_uv
print sampled_term_uv
print band_term_uv
print converter_uv
print converter_bits
print idd_ua
print offset_mv
print pair_area_um2
print mirror_area_um2
.endc
