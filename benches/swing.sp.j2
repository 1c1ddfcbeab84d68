* Swing bench: least open-loop gain of {{ cell }} at outputs of {{ low }} V to {{ high }} V in {{ step }} V steps

* Supply, bias and input
vsupply vdd 0 {vdd}
ibias vdd bias {{ bias }}
vin inp 0 dc {{ common_mode }} ac 0

* Servo that holds the output at the input level plus the shift, open above a few microhertz
xdut vdd 0 bias inp inn out {{ cell }}
vshift out servo dc 0
lservo servo inn 1g
cservo inn 0 1
cload out 0 {{ load }}

* Solve with KLU, which is faster on the extracted OTA
.option klu

.control
set num_threads=1

* Gains gathered in their own plot
setplot new
set results = $curplot
let gains = vector({{ shifts | length }})
let levels = vector({{ shifts | length }})
let index = 0

* Gain at 1 Hz at each output level
foreach shift {{ shifts | join(" ") }}
  alter vshift dc = $shift
  op
  alter vin acmag=1
  ac lin 1 1 1
  alter vin acmag=0
  let {$results}.gains[{$results}.index] = db(v(out))
  let {$results}.levels[{$results}.index] = {{ common_mode }} + $shift
  let {$results}.index = {$results}.index + 1
end

* Least gain and the output level where it falls
setplot $results
let gain_min_db = vecmin(gains)
let index = 0
let gain_min_level_v = levels[0]
while index < length(gains)
  if gains[index] <= gain_min_db
    let gain_min_level_v = levels[index]
  end
  let index = index + 1
end
print gain_min_db
print gain_min_level_v
.endc
.end
