* Loop-gain probe on a loop of known gain
* A transconductor of 1 mS drives 100 kOhm and 1 pF, and a 10 kOhm divider returns half of its output.
gamplifier 0 oo inp inn 1m
routput oo 0 100k
coutput oo 0 1p
vprobe oo out dc 0 ac 0
iprobe 0 out dc 0 ac 0
rtop out inn 10k
rbottom inn 0 10k
vinput inp 0 0

.control
set num_threads=1
alter vprobe acmag=1
ac lin 1 1meg 1meg
set by_voltage = $curplot
alter vprobe acmag=0
alter iprobe acmag=1
ac lin 1 1meg 1meg
let voltage_ratio = -{$by_voltage}.v(oo) / {$by_voltage}.v(out)
let current_ratio = -i(vprobe) / (1 + i(vprobe))
let loop_gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let loop_real = real(loop_gain)
let loop_imag = imag(loop_gain)
print loop_real
print loop_imag
.endc
.end
