* Noise bench: input-referred noise of {{ cell }} in unity gain, and the noise held on Cs in the integration network
{% include "integrator.spice.j2" %}

vsupply vdd 0 {vdd}
vcommon vcm 0 {{ common_mode }}

* Unity-gain follower with the {{ load }} load
ibias_follow vdd bias_follow {{ bias }}
vin_follow inp_follow 0 dc {{ common_mode }} ac 0
xfollow vdd 0 bias_follow inp_follow out_follow out_follow {{ cell }}
cload_follow out_follow 0 {{ load }}

* Integration network, as in the loop bench
* Phase order: phi1 phi1_b phi2 phi2_b phi1d phi1d_b phi2d phi2d_b rst rst_b
ibias_integrate vdd bias_integrate {{ bias }}
vdac_integrate dac_integrate 0 dc {{ common_mode }} ac 0
xintegrate vdd 0 bias_integrate vcm vcm dac_integrate sum_integrate out_integrate out_integrate 0 vdd vdd 0 0 vdd vdd 0 0 vdd integrator
cload_integrate out_integrate 0 {{ load }}
rdc_integrate sum_integrate out_integrate 10g

* Cs at this corner, from its AC current at 1 MHz
vdrive_cs drive_cs 0 dc 0 ac 0
vsense_cs sense_cs 0 dc 0
xmeasure_cs sense_cs drive_cs free_top free_bottom 0 {{ capacitors }}
rfree_top free_top 0 1
rfree_bottom free_bottom 0 1

* Keep the default solver, since ngspice runs no noise analysis under KLU
.control
set num_threads=1

* Results gathered in their own plot
setplot new
set results = $curplot
let temperature_c = 0
let cs_pf = 0
let vn_in_uv = 0
let vn_4k_uv = 0
let vn_8k_uv = 0
let vn_sampled_uv = 0

* Cs, and the temperature of a resistor in the deck
{%- if separate_operating_point %}
op
{%- endif %}
alter vdrive_cs acmag=1
ac lin 1 1meg 1meg
let {$results}.temperature_c = @rfree_top[temp]
let {$results}.cs_pf = imag(i(vsense_cs)) / (2 * pi * 1e6) * 1e12
alter vdrive_cs acmag=0

* Input-referred noise of the follower, integrated to the exact end of each band
* A noise sweep stops at the last grid point below its stop frequency, so one sweep runs past every band
* and the last part of each band is interpolated.
noise v(out_follow) vin_follow dec {{ points }} 1 {{ spectrum_stop }}
setplot previous
let psd = inoise_spectrum ^ 2
let bands = vector(3)
let stops = vector(3)
let stops[0] = {{ band_stop }}
let stops[1] = {{ band_128 }}
let stops[2] = {{ band_64 }}
let band = 0
while band < 3
  let stop = stops[band]
  let area = 0
  let point = 1
  while point < length(frequency)
    let low = frequency[point - 1]
    let high = frequency[point]
    let below = psd[point - 1]
    let above = psd[point]
    if high <= stop
      let area = area + (below + above) / 2 * (high - low)
    else
      if low < stop
        let edge = below + (above - below) * (stop - low) / (high - low)
        let area = area + (below + edge) / 2 * (stop - low)
      end
    end
    let point = point + 1
  end
  let bands[band] = sqrt(area) * 1e6
  let band = band + 1
end
let {$results}.vn_in_uv = bands[0]
let {$results}.vn_4k_uv = bands[1]
let {$results}.vn_8k_uv = bands[2]

* Noise across Cs with the switches closed, less that of the 10 GOhm path
noise v(xintegrate.top, xintegrate.bottom) vdac_integrate dec {{ points }} {{ sampled_start }} {{ sampled_stop }} 1
let {$results}.vn_sampled_uv = sqrt(onoise_total ^ 2 - onoise_total_rdc_integrate ^ 2) * 1e6

* Print the run time of the analyses
rusage time

* Figures
setplot $results
print temperature_c
print cs_pf
print vn_in_uv
print vn_4k_uv
print vn_8k_uv
print vn_sampled_uv
.endc
.end
