* First-order conversion on the behavioural accumulator
.include models.spice
.include card.spice

* The accumulator's pins in the order of its cell, on the Verilog-A module
.subckt accumulator vdd vss ibias vin vdac vcm out phi1 phi1_b phi2 phi2_b phi1d phi1d_b phi2d phi2d_b rst rst_b
naccumulator vdd vss ibias vin vdac vcm out phi1 phi1_b phi2 phi2_b phi1d phi1d_b phi2d phi2d_b rst rst_b accumulator_model
.ends

* A loop of the accumulator, an ideal comparator of out against vcm, its latch and the 1-bit DAC.
* The latch follows the comparator while phi1 is high and holds from the fall of phi1, so that each phi2
* takes the level of the output held since the last phi2. Its read holds the step that the bottom plate's
* coupling puts on out as phi1d moves the plate from vdac to vin.
.subckt loop vdd vcm bias vin phi1 phi1_b phi2 phi2_b phi1d phi1d_b phi2d phi2d_b rst rst_b out vdac
xaccumulator vdd 0 bias vin vdac vcm out phi1 phi1_b phi2 phi2_b phi1d phi1d_b phi2d phi2d_b rst rst_b accumulator
cload out 0 1p
bcompare decision 0 v = v(out) >= v(vcm) ? 1.5 : 0.3
slatch decision held phi1 0 latch
cheld held 0 1p
bdac vdac 0 v = v(held)
.model latch sw vt={vdd / 2} vh=0 ron=1k roff=1e12
.ends

* Supply and common mode
vsupply vdd 0 {vdd}
vcommon vcm 0 0.9

* Phases from 0 V to vdd of the corner with 1 ns edges as the settle bench drives them, and rst high
* through the reset cycle
vphi1 phi1 0 pulse({vdd} 0 480n 1n 1n 519n 1000n)
vphi1_b phi1_b 0 pulse(0 {vdd} 480n 1n 1n 519n 1000n)
vphi1d phi1d 0 pulse({vdd} 0 485n 1n 1n 514n 1000n)
vphi1d_b phi1d_b 0 pulse(0 {vdd} 485n 1n 1n 514n 1000n)
vphi2 phi2 0 pulse(0 {vdd} 500n 1n 1n 479n 1000n)
vphi2_b phi2_b 0 pulse({vdd} 0 500n 1n 1n 479n 1000n)
vphi2d phi2d 0 pulse(0 {vdd} 500n 1n 1n 484n 1000n)
vphi2d_b phi2d_b 0 pulse({vdd} 0 500n 1n 1n 484n 1000n)
vrst rst 0 pwl(0 {vdd} 990n {vdd} 991n 0)
vrst_b rst_b 0 pwl(0 0 990n 0 991n {vdd})

* Five inputs across the range, each with its own bias and loop
.param input_1=0.4317 input_2=0.7129 input_3=0.9283 input_4=1.1246 input_5=1.3691
vinput_1 vin_1 0 {input_1}
vinput_2 vin_2 0 {input_2}
vinput_3 vin_3 0 {input_3}
vinput_4 vin_4 0 {input_4}
vinput_5 vin_5 0 {input_5}
ibias_1 vdd bias_1 5u
ibias_2 vdd bias_2 5u
ibias_3 vdd bias_3 5u
ibias_4 vdd bias_4 5u
ibias_5 vdd bias_5 5u
xloop_1 vdd vcm bias_1 vin_1 phi1 phi1_b phi2 phi2_b phi1d phi1d_b phi2d phi2d_b rst rst_b out_1 vdac_1 loop
xloop_2 vdd vcm bias_2 vin_2 phi1 phi1_b phi2 phi2_b phi1d phi1d_b phi2d phi2d_b rst rst_b out_2 vdac_2 loop
xloop_3 vdd vcm bias_3 vin_3 phi1 phi1_b phi2 phi2_b phi1d phi1d_b phi2d phi2d_b rst rst_b out_3 vdac_3 loop
xloop_4 vdd vcm bias_4 vin_4 phi1 phi1_b phi2 phi2_b phi1d phi1d_b phi2d phi2d_b rst rst_b out_4 vdac_4 loop
xloop_5 vdd vcm bias_5 vin_5 phi1 phi1_b phi2 phi2_b phi1d phi1d_b phi2d phi2d_b rst rst_b out_5 vdac_5 loop

* Transient tolerances and steps of the settle bench
.option reltol=1e-4 vntol=1e-6 abstol=1e-12 chgtol=1e-15 method=trap
.option gmin=1e-15 klu

.control
pre_osdi accumulator.osdi
set num_threads=1
tran 1n 129000n 0 1n

* Print the run time of the transient
rusage trantime

* Count each loop's cycles on the upper DAC level, reading it in the middle of phi2 of the 128 cycles after
* the reset cycle, and insist that every read finds the latch on one of the two levels
set simulation = $curplot
setplot new
set results = $curplot
let codes = vector(5) * 0
let reads = 0
let levels_ok = 0
setplot $simulation
let cycle = 1
while cycle <= 128
  let moment = cycle * 1e-6 + 740e-9
  let index = 1
  while index <= 5
    unlet level
    meas tran level find v(vdac_$&index) at=$&moment > /dev/null
    let {$results}.codes[index - 1] = {$results}.codes[index - 1] + (level gt 0.9)
    let {$results}.levels_ok = {$results}.levels_ok + ((abs(level - 1.5) lt 1e-3) or (abs(level - 0.3) lt 1e-3))
    let {$results}.reads = {$results}.reads + (level * 0 + 1)
    let index = index + 1
  end
  let cycle = cycle + 1
end

* Inputs as the sources held them
unlet input_1 input_2 input_3 input_4 input_5
meas tran input_1 find v(vin_1) at=129000n > /dev/null
meas tran input_2 find v(vin_2) at=129000n > /dev/null
meas tran input_3 find v(vin_3) at=129000n > /dev/null
meas tran input_4 find v(vin_4) at=129000n > /dev/null
meas tran input_5 find v(vin_5) at=129000n > /dev/null
let {$results}.reads = {$results}.reads + (input_1 * 0 + input_2 * 0 + input_3 * 0 + input_4 * 0 + input_5 * 0 + 1)

* Figures
setplot $results
let input_1_v = {$simulation}.input_1
let input_2_v = {$simulation}.input_2
let input_3_v = {$simulation}.input_3
let input_4_v = {$simulation}.input_4
let input_5_v = {$simulation}.input_5
let code_1 = codes[0]
let code_2 = codes[1]
let code_3 = codes[2]
let code_4 = codes[3]
let code_5 = codes[4]

* Print nothing unless every read was found and found the latch on a DAC level
if reads = 641
  if levels_ok = 640
    print input_1_v
    print code_1
    print input_2_v
    print code_2
    print input_3_v
    print code_3
    print input_4_v
    print code_4
    print input_5_v
    print code_5
  end
end
.endc
.end
