Gyrex ring oscillator bands, gain, drift and power

* supplies, the ring's own for its power
vring vdd_ring 0 {vdd}
vsupply vdd 0 {vdd}
vground vss 0 0

* enables through a gate-like source impedance
* Bias and control stay enabled and settle in the operating point. Only the core's hold is released, 0.2 ns into every
* run, so each run starts from the same held state at its final bias.
vbias_enable bias_enable_source 0 {vdd}
xbias_enable_r bias_enable_source bias_enable vss rppd w=1u l=3u b=0
vcontrol_enable control_enable_source 0 pulse({vdd} {vdd} 0 30p 30p 1 2)
xcontrol_enable_r control_enable_source control_enable vss rppd w=1u l=3u b=0
vring_enable ring_enable_source 0 pulse(0 {vdd} 0.2n 30p 30p 1 2)
xring_enable_r ring_enable_source ring_enable vss rppd w=1u l=3u b=0

* bias, unused outputs into their consumers' diodes
xbias vdd vss bias_enable ipump iring iamp icomp bias
xpump_diode ipump ipump vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xamp_diode iamp iamp vdd vdd sg13_lv_pmos w=1u l=1u
xcomp_diode icomp icomp vdd vdd sg13_lv_pmos w=2u l=1u

* control voltage through the filter's R, with its ripple capacitor
vtune tune_source 0 {0.5*vdd}
xfilter_r tune_source vctrl vss rppd w=1u l=53.6u b=0
xfilter_c vctrl vss cap_cmim w=28.23u l=28.23u

* band bits
vband0 band0_source 0 0
vband1 band1_source 0 0
vband2 band2_source 0 0
xband0_r band0_source band0 vss rppd w=1u l=3u b=0
xband1_r band1_source band1 vss rppd w=1u l=3u b=0
xband2_r band2_source band2 vss rppd w=1u l=3u b=0

* oscillator
xcontrol vdd_ring vss control_enable iring vctrl pbias nbias ring_control
xring vdd_ring vss ring_enable pbias nbias band2 band1 band0 ring_out ring_core

* load, the clock buffer into the spine with tap joined to drive
xbuffer vdd vss ring_out tap tap clk_out clock_buffer
xspine clk_out vss cap_cmim w=10u l=10u

* estimated wire loads of the top level
xw_vctrl vctrl vss cparasitic c=20f
xw_pbias pbias vss cparasitic c=10f
xw_nbias nbias vss cparasitic c=10f
xw_ring ring_out vss cparasitic c=5f
xw_tap tap vss cparasitic c=15f
xw_iring iring vss cparasitic c=20f

.control
option method=trap
op
let supply_now = v(vdd)
set supply = "$&supply_now"

* results live in the constant plot so that every run can reach them
setplot const
let supply = $supply
let levels = vector(3)
let levels[0] = 0.8
let levels[1] = 0.5
let levels[2] = 0.2
let freq = vector(24)*0
let edge_worst = 0
let failures = 0
let guess = 1.2e9
let step_floor = 2e9
let level = 0
let code = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let b0 = 0
let b1 = 0
let b2 = 0
let tune = 0
let run_stop = 0
let run_step = 0
let half = supply/2
let low = 0.2*supply
let high = 0.8*supply
let nearest = 0
let distance = 1e12
let f_center = 0
let power = 0
let pbias_v = 0
let disabled_out_mv = 0
let disabled_current_ua = 0
let nbias_v = 0
let side_freq = vector(2)*0
let side = 0
let temperatures = vector(3)
let temperatures[0] = -40
let temperatures[1] = 25
let temperatures[2] = 125
let temp_freq = vector(3)*0
let point = 0
let celsius = 0

* every code at 0.8, 0.5 and 0.2 vdd
* Each run's length and step follow the last frequency, 50 steps a period.
let level = 0
while level < 3
  let code = 0
  while code < 8
    let bit0 = code - 2*floor(code/2)
    let bit1 = floor(code/2) - 2*floor(code/4)
    let bit2 = floor(code/4)
    let b0 = bit0*supply
    let b1 = bit1*supply
    let b2 = bit2*supply
    let tune = levels[level]*supply
    alter vband0 dc = $&b0
    alter vband1 dc = $&b1
    alter vband2 dc = $&b2
    alter vtune dc = $&tune
    let tries = 0
    let measured = 0
    while tries < 4
      let run_stop = 0.5e-9 + 6.5/guess
      let run_step = 0.9/(50*max(guess, step_floor))
      tran $&run_step $&run_stop 0 $&run_step
      let start = -1
      let finish = -1
      let fall_start = -1
      let rise_time = -1
      let fall_time = -1
      meas tran start when v(ring_out)=$&half rise=2
      meas tran finish when v(ring_out)=$&half rise=6
      meas tran fall_start when v(ring_out)=$&half fall=2
      meas tran rise_time trig v(ring_out) val=$&low rise=1 td=$&fall_start targ v(ring_out) val=$&high rise=1 td=$&fall_start
      meas tran fall_time trig v(ring_out) val=$&high fall=1 td=$&start targ v(ring_out) val=$&low fall=1 td=$&start
      if start > 0 & finish > start & fall_start > 0 & rise_time > 0 & fall_time > 0
        let measured = 1
        let tries = 4
      else
        let guess = 0.25*guess
        let step_floor = 0
        let tries = tries + 1
      end
    end
    let step_floor = 0
    if measured > 0
      let f = 4/(finish - start)
      let index = 8*level + code
      let freq[index] = f
      let edge = max(rise_time, fall_time)*f
      if edge > edge_worst
        let edge_worst = edge
      end
      let guess = 0.8*f
      if code = 7
        let guess = 0.65*freq[8*level]
      end
    else
      let failures = failures + 1
    end
    let code = code + 1
  end
  let level = level + 1
end

* code nearest 1 GHz at mid vctrl
let nearest = 0
let distance = 1e12
let code = 0
while code < 8
  if abs(freq[8 + code] - 1e9) < distance
    let distance = abs(freq[8 + code] - 1e9)
    let nearest = code
  end
  let code = code + 1
end
let bit0 = nearest - 2*floor(nearest/2)
let bit1 = floor(nearest/2) - 2*floor(nearest/4)
let bit2 = floor(nearest/4)
let b0 = bit0*supply
let b1 = bit1*supply
let b2 = bit2*supply
alter vband0 dc = $&b0
alter vband1 dc = $&b1
alter vband2 dc = $&b2
let f_center = freq[8 + nearest]
let guess = 0.8*f_center
let run_stop = 0.5e-9 + 6.5/guess
let run_step = 0.9/(50*guess)

* power and bias points at mid vctrl
let tune = 0.5*supply
alter vtune dc = $&tune
tran $&run_step $&run_stop 0 $&run_step
let start = -1
let finish = -1
let ring_current = 1
let pbias_level = -1
let nbias_level = -1
meas tran start when v(ring_out)=$&half rise=2
meas tran finish when v(ring_out)=$&half rise=6
meas tran ring_current avg i(vring) from=$&start to=$&finish
meas tran pbias_level avg v(pbias) from=$&start to=$&finish
meas tran nbias_level avg v(nbias) from=$&start to=$&finish
if start > 0 & finish > start & ring_current < 0 & pbias_level > 0 & nbias_level > 0
  let power = -ring_current*supply
  let pbias_v = pbias_level
  let nbias_v = nbias_level
else
  let failures = failures + 1
  let power = 0
  let pbias_v = 0
  let nbias_v = 0
end

* disabled operating point, bias left on
alter @vcontrol_enable[pulse] = [ 0 0 0 30p 30p 1 2 ]
op
let off_level = v(ring_out)
let off_current = i(vring)
let disabled_out_mv = off_level*1e3
let disabled_current_ua = -off_current*1e6
alter @vcontrol_enable[pulse] = [ $&supply $&supply 0 30p 30p 1 2 ]

* gain from 0.45 and 0.55 vdd
while side < 2
  let tune = (0.45 + 0.1*side)*supply
  alter vtune dc = $&tune
  tran $&run_step $&run_stop 0 $&run_step
  let start = -1
  let finish = -1
  meas tran start when v(ring_out)=$&half rise=2
  meas tran finish when v(ring_out)=$&half rise=6
  if start > 0 & finish > start
    let side_freq[side] = 4/(finish - start)
  else
    let failures = failures + 1
  end
  let side = side + 1
end

* drift at mid vctrl from -40 C to 125 C
* The corner's own temperature is rerun too, so the three points share one setup.
let tune = 0.5*supply
alter vtune dc = $&tune
let guess = 0.85*f_center
let run_stop = 0.5e-9 + 6.5/guess
let run_step = 0.9/(50*guess)
let point = 0
while point < 3
  let celsius = temperatures[point]
  option temp = $&celsius
  tran $&run_step $&run_stop 0 $&run_step
  let start = -1
  let finish = -1
  meas tran start when v(ring_out)=$&half rise=2
  meas tran finish when v(ring_out)=$&half rise=6
  if start > 0 & finish > start
    let temp_freq[point] = 4/(finish - start)
  else
    let failures = failures + 1
  end
  let point = point + 1
end

if failures > 0
  echo "error: $&failures runs had a failed measure"
  quit 1
end

* figures
let fmin_mhz = freq[23]/1e6
let fmax_mhz = freq[0]/1e6
let overlap = 1e6
let range_ratio = freq[8]/freq[15]
let step_worst = 0
let code = 0
while code < 7
  let overlap_code = (freq[code + 1] - freq[16 + code])/freq[16 + code]*100
  if overlap_code < overlap
    let overlap = overlap_code
  end
  let step_code = (freq[8 + code]/freq[9 + code] - 1)*100
  if step_code > step_worst
    let step_worst = step_code
  end
  let code = code + 1
end
let overlap_pct = overlap
let max_step_pct = step_worst
let gain_per_v = (side_freq[1] - side_freq[0])/f_center/(0.1*supply)
let drift_cold = abs(temp_freq[1] - temp_freq[0])/(0.5*(temp_freq[1] + temp_freq[0]))/65
let drift_hot = abs(temp_freq[2] - temp_freq[1])/(0.5*(temp_freq[2] + temp_freq[1]))/100
let drift_ppm_per_k = max(drift_cold, drift_hot)*1e6
let edge_fraction = edge_worst
let power_mw = power*1e3
let center_code = nearest
let center_mhz = f_center/1e6
echo "fmin_mhz = $&fmin_mhz"
echo "fmax_mhz = $&fmax_mhz"
echo "overlap_pct = $&overlap_pct"
echo "drift_ppm_per_k = $&drift_ppm_per_k"
echo "gain_per_v = $&gain_per_v"
echo "range_ratio = $&range_ratio"
echo "max_step_pct = $&max_step_pct"
echo "edge_fraction = $&edge_fraction"
echo "power_mw = $&power_mw"
echo "center_code = $&center_code"
echo "center_mhz = $&center_mhz"
echo "pbias_v = $&pbias_v"
echo "disabled_out_mv = $&disabled_out_mv"
echo "disabled_current_ua = $&disabled_current_ua"
echo "nbias_v = $&nbias_v"
let drift_cold_ppm_per_k = (temp_freq[1] - temp_freq[0])/(0.5*(temp_freq[1] + temp_freq[0]))/65*1e6
let drift_hot_ppm_per_k = (temp_freq[2] - temp_freq[1])/(0.5*(temp_freq[2] + temp_freq[1]))/100*1e6
echo "drift_cold_ppm_per_k = $&drift_cold_ppm_per_k"
echo "drift_hot_ppm_per_k = $&drift_hot_ppm_per_k"

* every band at 0.2, 0.5 and 0.8 vdd, for the model
let code = 0
while code < 8
  let f_low = freq[16 + code]/1e6
  let f_mid = freq[8 + code]/1e6
  let f_high = freq[code]/1e6
  echo "f_low_{$&code}_mhz = $&f_low"
  echo "f_mid_{$&code}_mhz = $&f_mid"
  echo "f_high_{$&code}_mhz = $&f_high"
  let code = code + 1
end
.endc

.end
