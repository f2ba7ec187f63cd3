Gyrex prescaler bench

.param fclk=1g
.param edge=30p

* supplies ramp up from zero, so every run is a power-up with no initial state
vsupply vdd 0 pwl(0 0 0.5n {vdd})
vdut vdd_dut 0 pwl(0 0 0.5n {vdd})

* clock source and a two-inverter driver standing in for the buffer tap
vclk source 0 pulse(0 {vdd} 1n {edge} {edge} {0.5/fclk-edge} {1/fclk})
xmp_d1 drive source vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn_d1 drive source 0 0 sg13_lv_nmos w=0.5u l=0.13u
xmp_d2 clk drive vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn_d2 clk drive 0 0 sg13_lv_nmos w=0.5u l=0.13u
xwire_clk clk 0 cparasitic c=3f

xdut vdd_dut 0 clk out prescaler

* divider clock input as load: its first inverter and the inverted clock net
xwire_out out 0 cparasitic c=2f
xmp_l1 clkb out vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xmn_l1 clkb out 0 0 sg13_lv_nmos w=0.8u l=0.13u
xload_clkb clkb 0 cparasitic c=12f

.options method=trap
.control
set noaskquit

* one run: clk at fclk, then ten out periods checked after start-up
let cycles = 40
let checked = 10
let tolerance = 0.05
let times = vector(checked + 1)

* frequency sweep, coarse then fine
let f = 1e9
let increment = 0.2e9
let best = 0
let pass = 1
let stage = 0
while stage < 2
  while pass = 1
    alterparam fclk = $&f
    reset
    let tstop = 1e-9 + cycles / f
    let tmax = 1 / (f * 60)
    echo "run at $&f Hz"
    tran $&tmax $&tstop 0 $&tmax
    let half = v(vdd)[length(v(vdd)) - 1] / 2
    let above = v(out) gt half
    let points = length(above)
    let rising = above[1, points - 1] gt above[0, points - 2]
    let edges = mean(rising) * (points - 1)
    let pass = 1
    if edges < 5.5 + checked
      let pass = 0
    end
    let k = 0
    while k <= checked
      if pass = 0
        break
      end
      let rise = 6 + k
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
      while k <= checked
        let ratio = (times[k] - times[k - 1]) * f / 2
        if abs(ratio - 1) > tolerance
          let pass = 0
        end
        let k = k + 1
      end
    end
    if pass = 1
      let best = f
      let f = f + increment
    end
    if f > 10e9
      let pass = 0
    end
  end
  let stage = stage + 1
  if best = 0
    let stage = 2
  end
  let f = best + 0.02e9
  let increment = 0.02e9
  let pass = 1
end
if best = 0
  echo "prescaler fails at 1 GHz"
  quit 1
end
let fmax_ghz = best / 1e9
echo "fmax_ghz = $&fmax_ghz"

* supply power at 1 GHz, over twenty clk periods after start-up
alterparam fclk = 1e9
reset
tran 5p 34n 0 5p
let supply = v(vdd)[length(v(vdd)) - 1]
let current = 0
meas tran current avg i(vdut) from=12n to=32n
if current = 0
  echo "power measure failed"
  quit 1
end
let power_uw = -current * supply * 1e6
echo "power_uw = $&power_uw"
let rise_time = 0
meas tran rise_time trig v(clk) val=$&supply*0.2 td=10n rise=1 targ v(clk) val=$&supply*0.8 td=10n rise=1
if rise_time = 0
  echo "clk edge measure failed"
  quit 1
end
let clk_edge_ps = rise_time * 1e12
echo "clk_edge_ps = $&clk_edge_ps"
quit 0
.endc

.end
