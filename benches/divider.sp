Gyrex divider bench

.param fclk=500meg
.param edge=30p
.param release={1n + 4.5/fclk}
.param asserted=1
.param bit3=1 bit2=0 bit1=1 bit0=0

* supplies ramp up from zero with reset asserted
vsupply vdd 0 pwl(0 0 0.5n {vdd})
vdut vdd_dut 0 pwl(0 0 0.5n {vdd})

* clock source and a two-inverter driver standing in for the prescaler output
vclk source 0 pulse(0 {vdd} 1n {edge} {edge} {0.5/fclk-edge} {1/fclk})
xmp_d1 drive source vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn_d1 drive source 0 0 sg13_lv_nmos w=0.5u l=0.13u
xmp_d2 clk drive vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn_d2 clk drive 0 0 sg13_lv_nmos w=0.5u l=0.13u
xwire_clk clk 0 cparasitic c=2f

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

.options method=trap
.control
set noaskquit

* one run: reset released after four clk periods, then two output periods checked
let ratios = vector(3) + 8
let bit0_values = vector(3) * 0
let bit0_values[1] = 1
let bit1_values = vector(3) * 0
let bit1_values[2] = 1
let periods = 2
let times = vector(periods + 1)
let tolerance = 0.25
let lowest = 300e6
let settle = 0
let case = 0
let count_low_ok = 1
let self_start_ok = 1

* sweep clk frequency, coarse then fine; a frequency passes when all three ratios count
let f = 0.5e9
let increment = 0.25e9
let best = 0
let count_ok = 0
let pass = 1
let stage = 0
while stage < 2
  while pass = 1
    let j = 0
    while j < 3
      if pass = 0
        break
      end
      let ratio = ratios[j]
      let b0 = bit0_values[j]
      let b1 = bit1_values[j]
      alterparam fclk = $&f
      alterparam bit0 = $&b0
      alterparam bit1 = $&b1
      reset
      let tstop = 1e-9 + (6 + (periods + 1) * ratio) / f
      let tmax = 1 / (f * 30)
      echo "run at $&f Hz, ratio $&ratio"
      tran $&tmax $&tstop 0 $&tmax
      let half = v(vdd)[length(v(vdd)) - 1] / 2
      let above = v(out) gt half
      let points = length(above)
      let rising = above[1, points - 1] gt above[0, points - 2]
      let edges = mean(rising) * (points - 1)
      if edges < 0.5 + periods
        let pass = 0
      end
      let k = 0
      while k <= periods
        if pass = 0
          break
        end
        let rise = 1 + k
        let edge_time = -1
        meas tran edge_time when v(out)=$&half rise=$&rise
        let times[k] = edge_time
        if edge_time < 0
          let pass = 0
        end
        let k = k + 1
      end
      if pass = 1
        let k = 1
        while k <= periods
          let error = (times[k] - times[k - 1]) * f - ratio
          if abs(error) > tolerance
            let pass = 0
          end
          let k = k + 1
        end
      end
      let j = j + 1
    end
    if pass = 1
      if f < 0.51e9
        let count_ok = 1
      end
      let best = f
      let f = f + increment
    end
    if f > 6e9
      let pass = 0
    end
  end
  let stage = stage + 1
  if best = 0
    let stage = 2
  end
  let f = best + 0.05e9
  let increment = 0.05e9
  let pass = 1
end
echo "count_ok = $&count_ok"
if best = 0
  echo "divider fails at 500 MHz"
  quit 1
end
let fmax_ghz = best / 1e9
echo "fmax_ghz = $&fmax_ghz"

* lowest clk, where the flops' dynamic nodes hold longest, and a start with reset never asserted
* The ring needs up to ten clk cycles to fall into its count without reset, so those runs check later edges.
while case < 6
  let j = case % 3
  let ratio = ratios[j]
  let b0 = bit0_values[j]
  let b1 = bit1_values[j]
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  if case < 3
    alterparam fclk = $&lowest
    alterparam asserted = 1
    let f = lowest
    let settle = 0
  else
    alterparam fclk = 500meg
    alterparam asserted = 0
    let f = 500e6
    let settle = 1e-9 + 12 / f
  end
  reset
  let tstop = 1e-9 + (14 + (periods + 1) * ratio) / f
  let tmax = 1 / (f * 30)
  tran $&tmax $&tstop 0 $&tmax
  let half = v(vdd)[length(v(vdd)) - 1] / 2
  let good = 1
  let k = 0
  while k <= periods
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
  if case < 3
    let count_low_ok = count_low_ok * good
  else
    let self_start_ok = self_start_ok * good
  end
  let case = case + 1
end
echo "count_low_ok = $&count_low_ok"
echo "self_start_ok = $&self_start_ok"
alterparam asserted = 1

* power and clk-to-out delay at 500 MHz, M = 10
alterparam fclk = 500meg
alterparam bit0 = 0
alterparam bit1 = 1
reset
tran 10p 75n 0 10p
let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply / 2
let first_out = -1
let last_out = -1
meas tran first_out when v(out)=$&half rise=1
meas tran last_out when v(out)=$&half rise=3
if first_out < 0
  echo "output edges missing"
  quit 1
end
if last_out < 0
  echo "output edges missing"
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
let latency_cycles = launch - floor((1e-9 + 4.5 / 500e6 - first_clk) * 500e6) - 1
echo "reset_latency_cycles = $&latency_cycles"
let high_time = -1
meas tran high_time trig v(out) val=$&half rise=1 targ v(out) val=$&half fall=1
let high_periods = high_time * 500e6
echo "out_high_periods = $&high_periods"
quit 0
.endc

.end
