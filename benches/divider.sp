Gyrex divider bench

.param fclk=500meg
.param edge=30p
.param release={1n + 4.5/fclk}
.param asserted=1
.param bit3=1 bit2=0 bit1=1 bit0=0
.param stop_at=1 stop_for=1 prescalers=0

* supplies ramp up from zero with reset asserted
vsupply vdd 0 pwl(0 0 0.5n {vdd})
vdut vdd_dut 0 pwl(0 0 0.5n {vdd})
vprescaler_a vdd_prescaler_a 0 pwl(0 0 0.5n {vdd})
vprescaler_b vdd_prescaler_b 0 pwl(0 0 0.5n {vdd})

* clock source, stopped low from stop_at for stop_for by a NAND, and an inverter as strong as the prescaler's output
* The stop starts and ends three quarters into a period, while the source is low, so it cuts no pulse.
vclk source 0 pulse(0 {vdd} 1n {edge} {edge} {0.5/fclk-edge} {1/fclk})
vrun run 0 pwl(0 {vdd} {stop_at} {vdd} {stop_at + edge} 0 {stop_at + stop_for} 0 {stop_at + stop_for + edge} {vdd})
xmp_g1 drive source vdd vdd sg13_lv_pmos w=1u l=0.13u
xmp_g2 drive run vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn_g1 drive source gate_stack 0 sg13_lv_nmos w=1u l=0.13u
xmn_g2 gate_stack run 0 0 sg13_lv_nmos w=1u l=0.13u
xmp_d clk drive vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn_d clk drive 0 0 sg13_lv_nmos w=0.5u l=0.13u
xwire_clk clk 0 cparasitic c=5f

* reset and ratio bits from logic-sized inverters
vreset reset_source 0 pwl(0 {vdd * (1 - asserted)} {release} {vdd * (1 - asserted)} {release + edge} {vdd})
vm3 m3_source 0 {vdd * (1 - bit3)}
vm2 m2_source 0 {vdd * (1 - bit2)}
vm1 m1_source 0 {vdd * (1 - bit1)}
vm0 m0_source 0 {vdd * (1 - bit0)}
xmp_r reset reset_source vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmn_r reset reset_source 0 0 sg13_lv_nmos w=0.3u l=0.13u
xmp_m3 m3 m3_source vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmn_m3 m3 m3_source 0 0 sg13_lv_nmos w=0.3u l=0.13u
xmp_m2 m2 m2_source vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmn_m2 m2 m2_source 0 0 sg13_lv_nmos w=0.3u l=0.13u
xmp_m1 m1 m1_source vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmn_m1 m1 m1_source 0 0 sg13_lv_nmos w=0.3u l=0.13u
xmp_m0 m0 m0_source vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmn_m0 m0 m0_source 0 0 sg13_lv_nmos w=0.3u l=0.13u

xdut vdd_dut 0 clk reset m3 m2 m1 m0 out divider

* phase detector fb input as load
xwire_out out 0 cparasitic c=3f
xmp_l fbb out vdd vdd sg13_lv_pmos w=2u l=0.13u
xmn_l fbb out 0 0 sg13_lv_nmos w=1u l=0.13u

* two prescalers for the stopped-clock run, each on its own supply, with the divider's clock inverter as load
* Both see the same edges from power-up, and b stops one period after a, so they stop in opposite states. Each
* has its tap held low unless prescalers is set, and its load inverter is on its supply, so that a floating
* output shows up as current.
vrun_a run_a 0 pwl(0 {vdd * prescalers} {stop_at} {vdd * prescalers} {stop_at + edge} 0)
vrun_b run_b 0 pwl(0 {vdd * prescalers} {stop_at + 1/fclk} {vdd * prescalers} {stop_at + 1/fclk + edge} 0)
xmp_ga1 drive_a source vdd vdd sg13_lv_pmos w=1u l=0.13u
xmp_ga2 drive_a run_a vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn_ga1 drive_a source gate_stack_a 0 sg13_lv_nmos w=1u l=0.13u
xmn_ga2 gate_stack_a run_a 0 0 sg13_lv_nmos w=1u l=0.13u
xmp_da tap_a drive_a vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn_da tap_a drive_a 0 0 sg13_lv_nmos w=0.5u l=0.13u
xwire_tap_a tap_a 0 cparasitic c=3f
xprescaler_a vdd_prescaler_a 0 tap_a prescaled_a prescaler
xwire_prescaled_a prescaled_a 0 cparasitic c=5f
xmp_la load_a prescaled_a vdd_prescaler_a vdd_prescaler_a sg13_lv_pmos w=1.6u l=0.13u
xmn_la load_a prescaled_a 0 0 sg13_lv_nmos w=0.8u l=0.13u
xwire_load_a load_a 0 cparasitic c=12f
xmp_gb1 drive_b source vdd vdd sg13_lv_pmos w=1u l=0.13u
xmp_gb2 drive_b run_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn_gb1 drive_b source gate_stack_b 0 sg13_lv_nmos w=1u l=0.13u
xmn_gb2 gate_stack_b run_b 0 0 sg13_lv_nmos w=1u l=0.13u
xmp_db tap_b drive_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn_db tap_b drive_b 0 0 sg13_lv_nmos w=0.5u l=0.13u
xwire_tap_b tap_b 0 cparasitic c=3f
xprescaler_b vdd_prescaler_b 0 tap_b prescaled_b prescaler
xwire_prescaled_b prescaled_b 0 cparasitic c=5f
xmp_lb load_b prescaled_b vdd_prescaler_b vdd_prescaler_b sg13_lv_pmos w=1.6u l=0.13u
xmn_lb load_b prescaled_b 0 0 sg13_lv_nmos w=0.8u l=0.13u
xwire_load_b load_b 0 cparasitic c=12f

* reads the circuit temperature, tied to nothing else
btemperature temperature 0 v=temper

.options method=trap
.control
set noaskquit

* ratios 8, 9 and 10, set by m1 and m0
let ratios = vector(3) + 8
let bit0_values = vector(3) * 0
let bit0_values[1] = 1
let bit1_values = vector(3) * 0
let bit1_values[2] = 1
let periods = 2
let times = vector(periods + 1)
let tolerance = 0.25
let frequency_tolerance = 0.01
let swing_fraction = 0.1
let lowest = 300e6

* the stopped-clock run's stop, three quarters into a source period at 500 MHz; vectors set after a run belong
* to its plot and are gone once the next run starts, so these are set here
let stop_at = 1e-9 + 40.75 / 500e6
let stop_for = 1.2e-6
let restart = stop_at + stop_for

* counted runs
* Stages 0 to 2 sweep clk in steps of 500, 100 and 50 MHz, and a frequency passes when the clock runs at it and
* all three ratios count from reset. Stage 3 counts each ratio at 300 MHz from reset and at 500 MHz with reset
* never asserted. From power-up without reset the counter can pass through all 16 states before its first load, so
* those runs check edges after 20 clk periods.
let increments = vector(3) * 0 + 0.5e9
let increments[1] = 0.1e9
let increments[2] = 0.05e9
let f = 0.5e9
let increment = increments[0]
let top = 6e9
let best = 0
let count_ok = 0
let sweep_end = 3
let count_low_ok = 1
let self_start_ok = 1
let stage = 0
let j = 0
let case = 0
while stage < 4
  if stage < 3
    let ratio = ratios[j]
    let b0 = bit0_values[j]
    let b1 = bit1_values[j]
    let asserted_now = 1
    let settle = 0
  else
    let j = case % 3
    let ratio = ratios[j]
    let b0 = bit0_values[j]
    let b1 = bit1_values[j]
    if case < 3
      let f = lowest
      let asserted_now = 1
      let settle = 0
    else
      let f = 500e6
      let asserted_now = 0
      let settle = 1e-9 + 20 / f
    end
  end
  alterparam fclk = $&f
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam asserted = $&asserted_now
  reset
  let tstop = 1e-9 + settle + (8 + (periods + 1) * ratio) / f
  let tmax = 1 / (f * 30)
  echo "run at $&f Hz, ratio $&ratio, reset $&asserted_now"
  tran $&tmax $&tstop 0 $&tmax
  let supply = v(vdd)[length(v(vdd)) - 1]
  let half = supply / 2

  * ratio bits at their rails
  let bits_good = 1
  let level = v(m3)[length(v(m3)) - 1] / supply
  if abs(level - 1) > swing_fraction
    let bits_good = 0
  end
  let level = v(m2)[length(v(m2)) - 1] / supply
  if abs(level) > swing_fraction
    let bits_good = 0
  end
  let level = v(m1)[length(v(m1)) - 1] / supply
  if abs(level - b1) > swing_fraction
    let bits_good = 0
  end
  let level = v(m0)[length(v(m0)) - 1] / supply
  if abs(level - b0) > swing_fraction
    let bits_good = 0
  end
  if bits_good = 0
    echo "m3 to m0 do not read ratio $&ratio"
    quit 1
  end

  * clk at f over ten periods, rail to rail
  let above = v(clk) gt half
  let points = length(above)
  let rising = above[1, points - 1] gt above[0, points - 2]
  let clock_edges = mean(rising) * (points - 1)
  let clock_good = 0
  if clock_edges > 12.5
    let clock_first = -1
    let clock_last = -1
    meas tran clock_first when v(clk)=$&half rise=3
    meas tran clock_last when v(clk)=$&half rise=13
    let clock_low = 0
    let clock_high = 0
    meas tran clock_low min v(clk) from=$&clock_first to=$&clock_last
    meas tran clock_high max v(clk) from=$&clock_first to=$&clock_last
    let measured = 10 / (clock_last - clock_first)
    if abs(measured / f - 1) < frequency_tolerance
      if clock_low < swing_fraction * supply
        if clock_high > (1 - swing_fraction) * supply
          let clock_good = 1
        end
      end
    end
  end

  * out edges, ratio clk periods apart
  let good = clock_good
  if settle = 0
    let above = v(out) gt half
    let points = length(above)
    let rising = above[1, points - 1] gt above[0, points - 2]
    let edges = mean(rising) * (points - 1)
    if edges < 0.5 + periods
      let good = 0
    end
  end
  let k = 0
  while k <= periods
    if good = 0
      break
    end
    let rise = 1 + k
    let edge_time = -1
    meas tran edge_time when v(out)=$&half rise=$&rise td=$&settle
    let times[k] = edge_time
    if edge_time < 0
      let good = 0
    end
    let k = k + 1
  end
  if good = 1
    let k = 1
    while k <= periods
      let error = (times[k] - times[k - 1]) * f - ratio
      if abs(error) > tolerance
        let good = 0
      end
      let k = k + 1
    end
  end

  * next run
  if stage < 3
    if clock_good = 0
      if f < 0.51e9
        echo "clk does not run at 500 MHz"
        quit 1
      end
      let sweep_end = 2
      let f = top + 2
    else
      if good = 0
        let sweep_end = 1
        let f = top + 2
      else
        let j = j + 1
        if j = 3
          let j = 0
          let best = f
          if f < 0.51e9
            let count_ok = 1
          end
          let f = f + increment
        end
      end
    end
  else
    if clock_good = 0
      echo "clk does not run at $&f Hz"
      quit 1
    end
    if case < 3
      let count_low_ok = count_low_ok * good
    else
      let self_start_ok = self_start_ok * good
    end
    let case = case + 1
    if case = 6
      let stage = 4
    end
  end

  * a sweep stage ends past its last passing frequency, and the next, finer one starts above that
  let moving = 1
  while moving = 1
    let moving = 0
    if stage < 3
      if f > top + 1
        if best = 0
          echo "divider fails at 500 MHz"
          quit 1
        end
        let stage = stage + 1
        if stage < 3
          let increment = increments[stage]
        end
        let f = best + increment
        let j = 0
        let moving = 1
      end
    end
  end
end
echo "count_ok = $&count_ok"
let fmax_ghz = best / 1e9
echo "fmax_ghz = $&fmax_ghz"
* 1: a ratio miscounted above it, 2: clk did not run above it, 3: the sweep's top
echo "fmax_end = $&sweep_end"
echo "count_low_ok = $&count_low_ok"
echo "self_start_ok = $&self_start_ok"

* power and clk-to-out delay at 500 MHz, M = 10
alterparam fclk = 500meg
alterparam bit0 = 0
alterparam bit1 = 1
alterparam asserted = 1
reset
tran 10p 75n 0 10p
let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply / 2
let above = v(out) gt half
let points = length(above)
let rising = above[1, points - 1] gt above[0, points - 2]
let edges = mean(rising) * (points - 1)
if edges < 2.5
  echo "output edges missing"
  quit 1
end
let first_out = -1
let last_out = -1
meas tran first_out when v(out)=$&half rise=1
meas tran last_out when v(out)=$&half rise=3
let period_error = (last_out - first_out) * 500e6 - 20
if abs(period_error) > tolerance
  echo "M = 10 did not count 20 clk periods in two output periods"
  quit 1
end
let current = 0
meas tran current avg i(vdut) from=$&first_out to=$&last_out
if current = 0
  echo "power measure failed"
  quit 1
end
let power_uw = -current * supply * 1e6
echo "power_uw = $&power_uw"

* the clk edge that launches the first output edge
let first_clk = -1
meas tran first_clk when v(clk)=$&half td=0.9n rise=1
let launch = floor((first_out - first_clk) * 500e6) + 1
let delay = -1
meas tran delay trig v(clk) val=$&half td=0.9n rise=$&launch targ v(out) val=$&half rise=1
if delay < 0
  echo "clk-to-out measure failed"
  quit 1
end
let clk_to_out_ps = delay * 1e12
echo "clk_to_out_ps = $&clk_to_out_ps"
* clk edges from reset release to the first out edge
* The loop bench and the fit expect fb within a few clk periods of the release, from the second edge after it.
let latency_cycles = launch - floor((1e-9 + 4.5 / 500e6 - first_clk) * 500e6) - 1
echo "reset_latency_cycles = $&latency_cycles"
if latency_cycles <> 2
  echo "out first rose on clk edge $&latency_cycles after the release, not the second"
  quit 1
end
let high_time = -1
meas tran high_time trig v(out) val=$&half rise=1 targ v(out) val=$&half fall=1
let high_periods = high_time * 500e6
echo "out_high_periods = $&high_periods"

* stopped clock at 125 C
* M = 10 counts at 500 MHz and clk stops low for 1.2 us from mid-count, as the ring stops in power-down. The
* count must resume where it stopped and every flop's output must hold its rail, and the supply currents are
* read over the last 0.5 us of the stop. The corner's devices and supply stay, so at fast this gives the
* prescaler's and divider's share of the power-down current. Reset stays low, so the divider holds a count.
alterparam stop_at = $&stop_at
alterparam stop_for = $&stop_for
alterparam prescalers = 1
reset
option temp = 125
let tstop = restart + 130e-9
tran 50p $&tstop 0 50p
let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply / 2
let quiet_from = restart - 0.5e-6
let quiet_to = restart - 1e-9

let temperature_c = 0
meas tran temperature_c avg v(temperature) from=$&quiet_from to=$&quiet_to
if abs(temperature_c - 125) > 0.01
  echo "the stopped-clock run was not at 125 C"
  quit 1
end
echo "stopped_temperature_c = $&temperature_c"
let stopped_clock = 0
let clock_window = stop_at + 0.5e-9
meas tran stopped_clock max v(clk) from=$&clock_window to=$&restart
if stopped_clock > swing_fraction * supply
  echo "clk did not stay low in the stopped-clock run"
  quit 1
end

* count across the stop
let above = v(out) gt half
let points = length(above)
let rising = above[1, points - 1] gt above[0, points - 2]
let edges = floor(mean(rising) * (points - 1) + 0.5)
if edges < 8
  echo "the stopped-clock run gave $&edges out edges, at least 8 needed"
  quit 1
end
let hold_ok = 1
let across = 0
let previous = -1
meas tran previous when v(out)=$&half rise=1
let k = 2
while k <= edges
  let next_time = -1
  meas tran next_time when v(out)=$&half rise=$&k
  let spent = next_time - previous
  if previous < stop_at
    if next_time > restart
      let spent = spent - stop_for
      let across = across + 1
    end
  end
  if abs(spent * 500e6 - 10) > tolerance
    let hold_ok = 0
  end
  let previous = next_time
  let k = k + 1
end
if across = 0
  let hold_ok = 0
end

* flop state over the stop
let held_from = stop_at + 5e-9
let state_start = 0
let state_end = 0
foreach flop count0 count1 count2 count3 borrow2_b borrow3_b terminal_b retimed
  meas tran state_start find v(xdut.$flop) at=$&held_from
  meas tran state_end find v(xdut.$flop) at=$&quiet_to
  let rail = floor(state_start / supply + 0.5)
  if abs(state_start / supply - rail) > swing_fraction
    let hold_ok = 0
  end
  if abs(state_end / supply - rail) > swing_fraction
    let hold_ok = 0
  end
end
echo "hold_ok = $&hold_ok"

* supply currents with the clock stopped
let divider_current = 0
let prescaler_a_current = 0
let prescaler_b_current = 0
meas tran divider_current avg i(vdut) from=$&quiet_from to=$&quiet_to
meas tran prescaler_a_current avg i(vprescaler_a) from=$&quiet_from to=$&quiet_to
meas tran prescaler_b_current avg i(vprescaler_b) from=$&quiet_from to=$&quiet_to
let stopped_divider_na = -divider_current * 1e9
let stopped_prescaler_a_na = -prescaler_a_current * 1e9
let stopped_prescaler_b_na = -prescaler_b_current * 1e9
echo "stopped_divider_na = $&stopped_divider_na"
echo "stopped_prescaler_a_na = $&stopped_prescaler_a_na"
echo "stopped_prescaler_b_na = $&stopped_prescaler_b_na"
let stopped_prescaler_na = stopped_prescaler_a_na
if stopped_prescaler_b_na > stopped_prescaler_na
  let stopped_prescaler_na = stopped_prescaler_b_na
end
let stopped_ua = (stopped_divider_na + stopped_prescaler_na) / 1000
echo "stopped_ua = $&stopped_ua"

* the prescalers' outputs and their output latch node over the stop
* From the first stopped period to the end each output holds one rail, its qb the other, and the two prescalers,
* stopped one clk period apart, hold opposite states, so both of the latch's states are held. In the order below
* the expected rail alternates, starting from the rail that prescaled_a stopped at.
let prescaler_from = stop_at + 1 / 500e6 + 5e-9
let prescaler_hold_ok = 1
let level_start = 0
let level_end = 0
let expected = -1
foreach node prescaled_a xprescaler_a.qb xprescaler_b.qb prescaled_b
  meas tran level_start find v($node) at=$&prescaler_from
  meas tran level_end find v($node) at=$&quiet_to
  echo "$node over the stop: $&level_start V, then $&level_end V"
  if expected < 0
    let expected = floor(level_start / supply + 0.5)
  end
  if abs(level_start / supply - expected) > swing_fraction
    let prescaler_hold_ok = 0
  end
  if abs(level_end / supply - expected) > swing_fraction
    let prescaler_hold_ok = 0
  end
  let expected = 1 - expected
end
echo "prescaler_hold_ok = $&prescaler_hold_ok"
quit 0
.endc

.end
