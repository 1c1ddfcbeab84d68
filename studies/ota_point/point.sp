* OTA operating point, capacitances and open-loop response
.include models.spice
.include library.spice
.param vcm=0.9

* Open loop, held at the input level by a servo that is open above a few microhertz
vsupply vdd 0 {vdd}
ibias vdd bias 5u
vin inp 0 dc {vcm} ac 0
xdut vdd 0 bias inp inn out ota
lservo out inn 1g
cservo inn 0 1
cload out 0 1p

* Second copy with its output held by 1 F, for C1 from the AC current into the first-stage output
vsupply_held vdd_held 0 {vdd}
ibias_held vdd_held bias_held 5u
vin_held inp_held 0 dc {vcm}
xheld vdd_held 0 bias_held inp_held inn_held out_held ota
lservo_held out_held inn_held 1g
cservo_held inn_held 0 1
chold out_held 0 1
idrive_held 0 xheld.n1 dc 0 ac 0

* Third copy with its output and first-stage output held, for the capacitance of the mirror's diode node
vsupply_mirror vdd_mirror 0 {vdd}
ibias_mirror vdd_mirror bias_mirror 5u
vin_mirror inp_mirror 0 dc {vcm}
xmirror vdd_mirror 0 bias_mirror inp_mirror inn_mirror out_mirror ota
lservo_mirror out_mirror inn_mirror 1g
cservo_mirror inn_mirror 0 1
chold_mirror out_mirror 0 1
chold_first xmirror.n1 0 1
idrive_mirror 0 xmirror.d1 dc 0 ac 0

* Miller capacitor alone, 16 units as in the OTA
vdrive_cc drive_cc 0 dc 0 ac 0
vsense_cc sense_cc 0 dc 0
xcc0 sense_cc drive_cc sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=16

.control
set num_threads=1

* Results gathered in their own plot
setplot new
set results = $curplot
let diode_vgs_v = 0
let diode_gm_us = 0
let pair_id_ua = 0
let pair_gm_us = 0
let pair_gm_id = 0
let pair_margin_v = 0
let pair_gds_ns = 0
let load_gds_ns = 0
let output_gds_ns = 0
let sink_gds_ns = 0
let load_id_ua = 0
let load_gm_us = 0
let load_margin_v = 0
let tail_id_ua = 0
let tail_margin_v = 0
let output_id_ua = 0
let output_gm_us = 0
let output_gm_id = 0
let output_margin_v = 0
let sink_id_ua = 0
let sink_gm_us = 0
let sink_margin_v = 0
let nulling_kohm = 0
let inverse_gm6_kohm = 0
let first_stage_db = 0
let second_stage_db = 0
let gain_db = 0
let p1_khz = 0
let unity_mhz = 0
let unity_phase_deg = 0
let phase_135_mhz = 0
let c1_pf = 0
let mirror_pf = 0
let cc_pf = 0
let idd_ua = 0
let n1_v = 0
let d1_v = 0
let tail_v = 0

* Operating point
op
let {$results}.idd_ua = -i(vsupply) * 1e6
let {$results}.n1_v = v(xdut.n1)
let {$results}.d1_v = v(xdut.d1)
let {$results}.tail_v = v(xdut.tail)
let {$results}.diode_vgs_v = v(bias)
let {$results}.diode_gm_us = @m.xdut.xmb.msky130_fd_pr__nfet_01v8[gm] * 1e6

* Pair and load, as half their totals with the dummies off, and the least margin of a conducting finger
* Braces do not expand in an if, so each finger's current is copied first
let total_id = 0
let total_gm = 0
let total_gds = 0
let least = 10
foreach finger 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53
  set device = @m.xdut.xpair.x{$finger}.msky130_fd_pr__nfet_01v8
  let total_id = total_id + {$device}[id]
  let total_gm = total_gm + {$device}[gm]
  let total_gds = total_gds + {$device}[gds]
  let margin = abs({$device}[vds]) - abs({$device}[vdsat])
  let finger_id = abs({$device}[id])
  if finger_id > 1e-9
    let least = min(least, margin)
  end
end
let {$results}.pair_gds_ns = total_gds / 2 * 1e9
let {$results}.pair_id_ua = total_id / 2 * 1e6
let {$results}.pair_gm_us = total_gm / 2 * 1e6
let {$results}.pair_gm_id = total_gm / total_id
let {$results}.pair_margin_v = least
let total_id = 0
let total_gm = 0
let total_gds = 0
let least = 10
foreach finger 0 1 2 3 4 5 6 7 8 9
  set device = @m.xdut.xload.x{$finger}.msky130_fd_pr__pfet_01v8
  let total_id = total_id + abs({$device}[id])
  let total_gm = total_gm + {$device}[gm]
  let total_gds = total_gds + {$device}[gds]
  let margin = abs({$device}[vds]) - abs({$device}[vdsat])
  let finger_id = abs({$device}[id])
  if finger_id > 1e-9
    let least = min(least, margin)
  end
end
let {$results}.load_gds_ns = total_gds / 2 * 1e9
let {$results}.load_id_ua = total_id / 2 * 1e6
let {$results}.load_gm_us = total_gm / 2 * 1e6
let {$results}.load_margin_v = least

* Tail, second stage, sink and nulling device
let {$results}.tail_id_ua = @m.xdut.xm5.msky130_fd_pr__nfet_01v8[id] * 1e6
let {$results}.tail_margin_v = abs(@m.xdut.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm5.msky130_fd_pr__nfet_01v8[vdsat])
let {$results}.output_id_ua = abs(@m.xdut.xm6.msky130_fd_pr__pfet_01v8[id]) * 1e6
let {$results}.output_gm_us = @m.xdut.xm6.msky130_fd_pr__pfet_01v8[gm] * 1e6
let {$results}.output_gm_id = @m.xdut.xm6.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xdut.xm6.msky130_fd_pr__pfet_01v8[id])
let {$results}.output_margin_v = abs(@m.xdut.xm6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm6.msky130_fd_pr__pfet_01v8[vdsat])
let {$results}.sink_id_ua = @m.xdut.xm7.msky130_fd_pr__nfet_01v8[id] * 1e6
let {$results}.sink_gm_us = @m.xdut.xm7.msky130_fd_pr__nfet_01v8[gm] * 1e6
let {$results}.sink_margin_v = abs(@m.xdut.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm7.msky130_fd_pr__nfet_01v8[vdsat])
let {$results}.output_gds_ns = @m.xdut.xm6.msky130_fd_pr__pfet_01v8[gds] * 1e9
let {$results}.sink_gds_ns = @m.xdut.xm7.msky130_fd_pr__nfet_01v8[gds] * 1e9
let {$results}.nulling_kohm = 1 / @m.xdut.xmz.msky130_fd_pr__nfet_01v8[gds] / 1e3
let {$results}.inverse_gm6_kohm = 1 / @m.xdut.xm6.msky130_fd_pr__pfet_01v8[gm] / 1e3

* C1 at 1 MHz with the output held, less the Miller capacitor measured alone
alter idrive_held acmag=1
alter vdrive_cc acmag=1
ac lin 1 1meg 1meg
let miller = imag(i(vsense_cc)) / (2 * pi * 1e6) * 1e12
let {$results}.cc_pf = miller
let {$results}.c1_pf = imag(1 / v(xheld.n1)) / (2 * pi * 1e6) * 1e12 - miller
alter idrive_held acmag=0
alter vdrive_cc acmag=0

* Capacitance of the mirror's diode node
alter idrive_mirror acmag=1
ac lin 1 1meg 1meg
let {$results}.mirror_pf = imag(1 / v(xmirror.d1)) / (2 * pi * 1e6) * 1e12
alter idrive_mirror acmag=0

* Open-loop response with the 1 pF load
alter vin acmag=1
ac dec 100 1 1g
let {$results}.first_stage_db = db(v(xdut.n1)[0])
let {$results}.second_stage_db = db(v(out)[0] / v(xdut.n1)[0])
let {$results}.gain_db = db(v(out)[0])
let gain = db(v(out))
let phase = cph(v(out)) * 180 / pi
let corner = gain[0] - 3
meas ac p1 when gain=$&corner fall=1 > /dev/null
meas ac unity when gain=0 fall=1 > /dev/null
meas ac unity_phase find phase at=$&unity > /dev/null
meas ac phase_135 when phase=-135 cross=1 > /dev/null
let {$results}.p1_khz = p1 / 1e3
let {$results}.unity_mhz = unity / 1e6
let {$results}.unity_phase_deg = unity_phase
let {$results}.phase_135_mhz = phase_135 / 1e6

* Figures
setplot $results
print diode_vgs_v
print diode_gm_us
print pair_id_ua
print pair_gm_us
print pair_gm_id
print pair_margin_v
print pair_gds_ns
print load_gds_ns
print output_gds_ns
print sink_gds_ns
print load_id_ua
print load_gm_us
print load_margin_v
print tail_id_ua
print tail_margin_v
print output_id_ua
print output_gm_us
print output_gm_id
print output_margin_v
print sink_id_ua
print sink_gm_us
print sink_margin_v
print nulling_kohm
print inverse_gm6_kohm
print first_stage_db
print second_stage_db
print gain_db
print p1_khz
print unity_mhz
print unity_phase_deg
print phase_135_mhz
print c1_pf
print mirror_pf
print cc_pf
print idd_ua
print n1_v
print d1_v
print tail_v
.endc
.end
