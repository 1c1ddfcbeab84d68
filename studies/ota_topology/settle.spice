* OTA topology settling bench
.include integrator.spice
.param vcm=0.9 step_band=60e-6
.csparam step_band={step_band}

vsupply vdd 0 {vdd}
vcommon vcm 0 {vcm}

* Steps of 0.6 V down to 0.3 V and back, then up to 1.5 V and back, each held 2 us
* Phase order: phi1 phi1_b phi2 phi2_b phi1d phi1d_b phi2d phi2d_b rst rst_b
ibias vdd bias 5u
vrst rst 0 pwl(0 {vdd} 300n {vdd} 301n 0 4400n 0 4401n {vdd} 4700n {vdd} 4701n 0)
vrst_b rst_b 0 pwl(0 0 300n 0 301n {vdd} 4400n {vdd} 4401n 0 4700n 0 4701n {vdd})
vdac dac 0 pwl(0 0.3 400n 0.3 401n 1.5 2400n 1.5 2401n 0.3 4500n 0.3 4501n 1.5 4800n 1.5 4801n 0.3 6800n 0.3 6801n 1.5)
xsettle vdd 0 bias vcm vcm dac sum out out 0 vdd vdd 0 0 vdd vdd 0 rst rst_b integrator
cload out 0 1p

.control
set num_threads=1
tran 0.2n 8800n 0 0.2n

* Settling of each step into 0.01 % of 0.6 V about a line through the last 0.5 us of its held phase
* The line follows the drift from leakage at the virtual ground. settle_flat_ns keeps the band about the end value alone.
let settle = vector(4)
let settle_flat = vector(4)
let droop = vector(4)
let index = 0
foreach edge 400e-9 2400e-9 4800e-9 6800e-9
  let start = $edge
  let stop = start + 1999e-9
  let before = stop - 500e-9
  meas tran final find v(out) at=$&stop > /dev/null
  meas tran earlier find v(out) at=$&before > /dev/null
  let slope = (final - earlier) / 500e-9
  let error = abs(v(out) - final - slope * (time - stop))
  meas tran last when error=$&step_band cross=last from=$&start to=$&stop > /dev/null
  let settle[index] = (last - start) * 1e9
  let flat_error = abs(v(out) - final)
  meas tran flat_last when flat_error=$&step_band cross=last from=$&start to=$&stop > /dev/null
  let settle_flat[index] = (flat_last - start) * 1e9
  let droop[index] = abs(slope)
  let index = index + 1
end
let settle_ns = vecmax(settle)
let settle_flat_ns = vecmax(settle_flat)
* Read a slope in V/s as uV/us
let droop_uv_per_us = vecmax(droop)
print settle_ns
print settle_flat_ns
print droop_uv_per_us
.endc
