* AC bench: open-loop gain of {{ cell }} at an output of {{ common_mode }} V with the {{ load }} load

* Supply, bias and input
vsupply vdd 0 {vdd}
ibias vdd bias {{ bias }}
vin inp 0 dc {{ common_mode }} ac 1

* Servo that holds the output at the input level, open above a few microhertz
xdut vdd 0 bias inp inn out {{ cell }}
lservo out inn 1g
cservo inn 0 1
cload out 0 {{ load }}

* Solve with KLU, which is faster on the extracted OTA
.option klu

.control
set num_threads=1
op
ac lin 1 1 1
let gain_db = db(v(out))
print gain_db

* Write the open-loop gain and phase over frequency into the run folder
ac dec {{ sweep_points }} {{ sweep_start }} {{ sweep_stop }}
let open_gain_db = db(v(out))
let open_phase_deg = cph(v(out)) * 180 / pi
set wr_singlescale
set wr_vecnames
wrdata ac_sweep.txt open_gain_db open_phase_deg
.endc
.end
