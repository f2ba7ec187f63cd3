Gyrex clock buffer on the ring, duty and edge into the clock spine

* The operating point at 0.65 vdd failed at ss, 1.14 V, -40 C with the default 100 iterations.
.option method=trap itl1=500 itl2=500
.param vtune={0.5*vdd}

.subckt bench_inverter vdd vss a y
xp y a vdd vdd sg13_lv_pmos w=4u l=0.13u
xn y a vss vss sg13_lv_nmos w=2u l=0.13u
.ends bench_inverter

* supplies, buffer on its own for power
vsupply vdd 0 {vdd}
vbuffer vddb 0 {vdd}
venable enable 0 {vdd}
vband2 band2 0 0
vband1 band1 0 {vdd}
vband0 band0 0 {vdd}

* ring at band 3, vctrl through a filter-sized resistor and set near 1 GHz below
vtune tune 0 {vtune}
xrtune tune vctrl 0 rppd w=1u l=54.24u b=0
xbias vdd 0 enable ipump iring iamp icomp bias
xcontrol vdd 0 enable iring vctrl pbias nbias ring_control
xring vdd 0 enable pbias nbias band2 band1 band0 ring_out ring_core
* Start the ring off its balanced operating point, which a noiseless run can hold for tens of ns.
.ic v(ring_out)=0

* buffer with the clock mux between tap and drive as in the top level, held in VCO mode
xbuffer vddb 0 ring_out tap drive out clock_buffer
xmux vdd 0 tap ref select_vco select_ref drive clock_mux
xprescaler vdd 0 tap prescaled prescaler
xdivider_input_n divider_input prescaled 0 0 sg13_lv_nmos w=1u l=0.13u
xdivider_input_p divider_input prescaled vdd vdd sg13_lv_pmos w=2u l=0.13u

* reference through a bench driver, selects through 1 kOhm of rppd
vreference reference_source 0 pwl(0 0 50p {vdd} 10n {vdd} 10.05n 0 20n 0) r=0 td=5n
xreference1 vdd 0 reference_source reference_mid bench_inverter
xreference2 vdd 0 reference_mid ref bench_inverter
vselect_vco select_vco_source 0 {vdd}
xselect_vco select_vco_source select_vco 0 rppd w=0.5u l=1.9u
vselect_ref select_ref_source 0 0
xselect_ref select_ref_source select_ref 0 rppd w=0.5u l=1.9u

* loads: clock spine and estimated wires
xspine out 0 cap_cmim w=9.95u l=9.95u
xw_ring ring_out 0 cparasitic c=5f
xw_tap tap 0 cparasitic c=15f
xw_drive drive 0 cparasitic c=5f
xw_prescaled prescaled 0 cparasitic c=5f
xw_ref ref 0 cparasitic c=10f

* At most 10 ps a step: against 5 ps the duty moved by 0.006% and the edge by 0.9 ps at typical and fast, in 60%
* of the time.
.tran 10p 85n
.control
set cycles = 25

* vctrl for 1 GHz: short runs at 0.5 and 0.65 vdd, then two secant steps within the outer window
* Each run is a new plot, so values that cross runs are kept in the const plot or in variables.
setplot const
let target = 1e9
let tries = vector(3)
let found = vector(3)
let k = 0
while k < 3
  if k = 1
    let level = 0.65*$supply
    set level = "$&level"
  end
  if k = 2
    let level = tries[0] + (target - found[0])*(tries[1] - tries[0])/(found[1] - found[0])
    let level = max(0.2*$supply, min(0.8*$supply, level))
    set level = "$&level"
  end
  if k > 0
    echo "buffer: vctrl $level"
    alterparam vtune = $level
    reset
  end
  * 20 ps holds 50 steps a cycle up to 1 GHz, enough for the search's frequencies
  tran 20p 30n
  if k = 0
    let supply = v(vdd)[0]
    set supply = "$&supply"
    let level = 0.5*supply
    set level = "$&level"
  end
  let half = $supply/2
  let tstart = -1
  let tstop = -1
  meas tran tstart when v(ring_out)=$&half rise=8
  meas tran tstop when v(ring_out)=$&half rise=18
  if tstart < 0 | tstop < 0
    echo "buffer: the ring did not start"
    quit 1
  end
  let found[k] = 10/(tstop - tstart)
  let tries[k] = $level
  let k = k + 1
end
let near = 1
if abs(found[0] - target) < abs(found[1] - target)
  let near = 0
end
let level = tries[2] + (target - found[2])*(tries[2] - tries[near])/(found[2] - found[near])
let level = max(0.2*$supply, min(0.8*$supply, level))
set level = "$&level"
echo "buffer: vctrl $level"
alterparam vtune = $level
reset
run
let vctrl_v = $level
let half = v(vdd)[0]/2
let low = 0.2*v(vdd)[0]
let high = 0.8*v(vdd)[0]
let settle = 40n
let failed = 0

* duty over whole cycles after settling, at the ring, the tap and the output
foreach node ring_out tap out
  let k = 1
  let risetimes = vector($cycles + 1)
  let falltimes = vector($cycles)
  while k <= $cycles + 1
    let tr = -1
    meas tran tr when v($node)=$&half rise=$&k td=$&settle
    if tr < 0
      let failed = 1
    end
    let risetimes[k-1] = tr
    let k = k + 1
  end
  let first = risetimes[0]
  let k = 1
  while k <= $cycles
    let tf = -1
    meas tran tf when v($node)=$&half fall=$&k td=$&first
    if tf < 0
      let failed = 1
    end
    let falltimes[k-1] = tf
    let k = k + 1
  end
  if failed > 0
    echo "buffer: a crossing was not found at $node"
    quit 1
  end
  let span = risetimes[$cycles] - risetimes[0]
  let hightime = 0
  let k = 0
  while k < $cycles
    if falltimes[k] < risetimes[k] | falltimes[k] > risetimes[k+1]
      echo "buffer: crossings out of order at $node"
      quit 1
    end
    let hightime = hightime + falltimes[k] - risetimes[k]
    let k = k + 1
  end
  let duty_{$node} = 100*hightime/span
end
let duty_pct = duty_out
let last = risetimes[$cycles]
let freq_mhz = $cycles/span/1e6

* worst 20-80 edge over five cycles, counted from a quarter period before a rising midpoint
let edge = 0
let edge_start = first - 0.25*span/$cycles
let k = 1
while k <= 5
  let trise = -1
  let tfall = -1
  meas tran trise trig v(out) val=$&low rise=$&k td=$&edge_start targ v(out) val=$&high rise=$&k td=$&edge_start
  meas tran tfall trig v(out) val=$&high fall=$&k td=$&edge_start targ v(out) val=$&low fall=$&k td=$&edge_start
  if trise <= 0 | tfall <= 0
    echo "buffer: edge measure failed"
    quit 1
  end
  let edge = max(edge, max(trise, tfall))
  let k = k + 1
end
let edge_ps = edge*1e12

let ibuf = 1
meas tran ibuf avg i(vbuffer) from=$&first to=$&last
if ibuf >= 0
  echo "buffer: supply current measure failed"
  quit 1
end
let power_uw = -ibuf*v(vdd)[0]*1e6

echo "duty_pct = $&duty_pct"
echo "duty_ring_pct = $&duty_ring_out"
echo "duty_tap_pct = $&duty_tap"
echo "edge_ps = $&edge_ps"
echo "freq_mhz = $&freq_mhz"
echo "power_uw = $&power_uw"
echo "vctrl_v = $&vctrl_v"
.endc
.end
