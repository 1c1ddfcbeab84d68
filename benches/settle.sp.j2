* Settle bench: {{ cell }} through reset, two cycles with vin = vdac, full-scale and mid-scale steps, each measured phase held {{ hold }} ns

* Supply, bias and common mode
vsupply vdd 0 {vdd}
ibias vdd bias {{ bias }}
vcommon vcm 0 {{ common_mode }}

* Phases from 0 V to vdd of the corner with 1 ns edges
{%- for name in names %}
v{{ name }} {{ name }} 0 pwl({{ phases[name] }})
{%- endfor %}

* Input and DAC levels
vinput vin 0 pwl({{ vin }})
vlevel vdac 0 pwl({{ vdac }})

xdut vdd 0 bias vin vdac vcm out {{ names | join(" ") }} {{ cell }}
cload out 0 {{ load }}

* Transient tolerances. A 60 uV band on a 0.9 V node needs reltol below its default 1e-3.
.option reltol={{ reltol }} vntol={{ vntol }} abstol={{ abstol }} chgtol={{ chgtol }} method={{ method }}

* Lower gmin, since its default puts 1 pS across every junction and integrates about 12 pA from each tgate_l
* terminal on the virtual ground at 0.9 V, which reads as droop
.option gmin={{ gmin }} klu

.control
set num_threads=1
tran {{ time_step }} {{ stop }}n 0 {{ max_step }}

* Print the run time of the transient
rusage trantime

* Results gathered in their own plot
set simulation = $curplot
setplot new
set results = $curplot
let settle = vector({{ steps | length }})
let moved = vector({{ steps | length }})
let slopes = vector({{ steps | length }})
let levels = vector({{ steps | length }})
let means = vector({{ steps | length }})
let idd_ua = 0
let reset_shift_uv = 0
let inject_uv = 0
let bias_v = 0
let line_early_uv = 0
let line_late_uv = 0
let line_area_uv_us = 0
let tail_late_uv = 0
let measured = 0
let phases_ok = 0
setplot $simulation

* Refuse a run whose phases do not swing from 0 V to the supply
meas tran supply_level find v(vdd) at=1n > /dev/null
{%- for name in names %}
unlet top bottom
meas tran top max v({{ name }}) > /dev/null
meas tran bottom min v({{ name }}) > /dev/null
let {$results}.phases_ok = {$results}.phases_ok + ((abs(top - supply_level) lt 1e-3) and (abs(bottom) lt 1e-3))
{%- endfor %}
{% for step in steps %}
* Held step {{ loop.index }}: {{ step.difference }} V from {{ step.begin }} V to {{ step.end }} V
* Fit a line to the last {{ fit }} ns by least squares, and find when the output last leaves the band about it
unlet reference moment spread shift before last
meas tran reference find v(out) at={{ step.stop }}n > /dev/null
meas tran before find v(out) at={{ step.start }}n > /dev/null
let residual = v(out) - reference
let centred = residual * (time - {{ (step.fit + step.stop) / 2 }}e-9)
let squared = (time - {{ (step.fit + step.stop) / 2 }}e-9) ^ 2
meas tran shift integ residual from={{ step.fit }}n to={{ step.stop }}n > /dev/null
meas tran moment integ centred from={{ step.fit }}n to={{ step.stop }}n > /dev/null
meas tran spread integ squared from={{ step.fit }}n to={{ step.stop }}n > /dev/null
let slope = moment / spread
let mean = reference + shift / {{ fit }}e-9
let error = abs(v(out) - mean - slope * (time - {{ (step.fit + step.stop) / 2 }}e-9))
meas tran last when error={{ band }} cross=last from={{ step.start }}n to={{ step.stop }}n > /dev/null
let {$results}.settle[{{ loop.index0 }}] = (last - {{ step.start }}e-9) * 1e9
let {$results}.moved[{{ loop.index0 }}] = mean + slope * {{ fit / 2 }}e-9 - before
let {$results}.slopes[{{ loop.index0 }}] = slope
let {$results}.levels[{{ loop.index0 }}] = reference
let {$results}.means[{{ loop.index0 }}] = mean
let {$results}.measured = {$results}.measured + (reference * 0 + before * 0 + shift * 0 + moment * 0 + spread * 0 + last * 0 + 1)
{% endfor %}
* Supply current over a normal period, and the held output around the release of rst and the quiet cycle
unlet charge reset_before reset_after inject_before inject_after
let supplied = -i(vsupply)
meas tran charge integ supplied from={{ supply[0] }}n to={{ supply[1] }}n > /dev/null
meas tran reset_before find v(out) at={{ reset[0] }}n > /dev/null
meas tran reset_after find v(out) at={{ reset[1] }}n > /dev/null
meas tran inject_before find v(out) at={{ inject[0] }}n > /dev/null
meas tran inject_after find v(out) at={{ inject[1] }}n > /dev/null
let {$results}.idd_ua = charge / {{ supply[1] - supply[0] }}e-9 * 1e6
let {$results}.reset_shift_uv = (reset_after - reset_before) * 1e6
let {$results}.inject_uv = (inject_after - inject_before) * 1e6
let {$results}.measured = {$results}.measured + (charge * 0 + reset_before * 0 + reset_after * 0 + inject_before * 0 + inject_after * 0 + 1)

* Bias line after step {{ line.index + 1 }}, read against its level at the step's end, and the output against the
* step's fitted line at the late read. The step couples charge into the line, and the sinks' current follows it.
* Read each in uV about its own level, since a measure keeps seven digits of the whole voltage.
unlet bias_end end_uv early_uv late_uv line_area tail_uv
meas tran bias_end find v(bias) at={{ line.stop }}n > /dev/null
let shifted = (v(bias) - bias_end) * 1e6
meas tran end_uv find shifted at={{ line.stop }}n > /dev/null
meas tran early_uv find shifted at={{ line.early }}n > /dev/null
meas tran late_uv find shifted at={{ line.late }}n > /dev/null
let deviation = shifted - end_uv
meas tran line_area integ deviation from={{ line.start }}n to={{ line.stop }}n > /dev/null
let tail = (v(out) - {$results}.means[{{ line.index }}] - {$results}.slopes[{{ line.index }}] * (time - {{ line.centre }}e-9)) * 1e6
meas tran tail_uv find tail at={{ line.late }}n > /dev/null
let {$results}.bias_v = bias_end
let {$results}.line_early_uv = early_uv - end_uv
let {$results}.line_late_uv = late_uv - end_uv
let {$results}.line_area_uv_us = line_area * 1e6
let {$results}.tail_late_uv = tail_uv
let {$results}.measured = {$results}.measured + (bias_end * 0 + end_uv * 0 + early_uv * 0 + late_uv * 0 + line_area * 0 + tail_uv * 0 + 1)

* Figures
setplot $results
let settle_ns = vecmax(settle)
let settle_step = 0
{%- for step in steps %}
if settle[{{ loop.index0 }}] = settle_ns
  let settle_step = {{ loop.index }}
end
{%- endfor %}
* Read a slope in V/s as uV/us, and the level where each group ends
{%- for name, members in droop.items() %}
let droop_{{ name }}_uv_us = ({% for index in members %}{{ "" if loop.first else " + " }}slopes[{{ index }}]{% endfor %}) / {{ members | length }}
let held_{{ name }}_v = ({% for index in members %}{{ "" if loop.first else " + " }}levels[{{ index }}]{% endfor %}) / {{ members | length }}
{%- endfor %}
let a1_err_pct = ((moved[{{ pair[0] }}] - moved[{{ pair[1] }}]) / {{ 2 * full_scale }} / {{ gain }} - 1) * 100
* Print nothing unless every measure was found and every phase swung rail to rail
if measured = {{ steps | length + 2 }}
  if phases_ok = {{ names | length }}
    print settle_ns
    print settle_step
    print idd_ua
{%- for name in droop %}
    print droop_{{ name }}_uv_us
    print held_{{ name }}_v
{%- endfor %}
    print a1_err_pct
    print inject_uv
    print reset_shift_uv
    print bias_v
    print line_early_uv
    print line_late_uv
    print line_area_uv_us
    print tail_late_uv

* Write the fitted line of every held step, and the output over the worst one, into the run folder
    setplot new
    compose held values {% for step in steps %}{{ loop.index }} {% endfor %}
    compose start_ns values {% for step in steps %}{{ step.start }} {% endfor %}
    compose fit_ns values {% for step in steps %}{{ step.fit }} {% endfor %}
    compose stop_ns values {% for step in steps %}{{ step.stop }} {% endfor %}
    let centre_ns = (fit_ns + stop_ns) / 2
    let settle_each_ns = {$results}.settle
    let mean_v = {$results}.means
    let slope_v_s = {$results}.slopes
    let worst_start = start_ns[{$results}.settle_step - 1] * 1e-9
    let worst_stop = stop_ns[{$results}.settle_step - 1] * 1e-9
    setscale held
    set wr_singlescale
    set wr_vecnames
    wrdata settle_fit.txt start_ns fit_ns stop_ns centre_ns settle_each_ns mean_v slope_v_s
    set window = $curplot
    setplot $simulation
    let index = vector(length(time))
    let window_first = vecmin(index + (time lt {$window}.worst_start) * length(time))
    let window_last = vecmax(index - (time gt {$window}.worst_stop) * length(time))
    let worst_time = time[window_first, window_last]
    let worst_out = v(out)[window_first, window_last]
    setplot $window
    let time_s = {$simulation}.worst_time
    let out_v = {$simulation}.worst_out
    setscale time_s
    wrdata settle_worst.txt out_v
  end
end
.endc
.end
