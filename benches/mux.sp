Gyrex clock mux through bypass in, bypass out and power-down on the ring near 1 GHz, with a select-phase sweep

* iteration limits of the buffer bench, whose operating point at 0.65 vdd failed at ss, 1.14 V, -40 C with 100
.option method=trap itl1=500 itl2=500
.param vtune={0.5*vdd}
.param phase=8n
* The aligned sequence changes the selects 0.2 ns into a low VCO phase.
.param select_delay=0.7n

* select_vco timing, the aligned sequence's by default
* A sweep point starts with both selects low and the clear asserted, raises select_vco at 5 ns and drops it 20 ns
* later, so it holds VCO mode for one reference period between two breaks.
.param vco_start=1 vco_drop=40n vco_rise=160n vco_last_drop=200n ref_level=1

.subckt bench_inverter vdd vss a y
xp y a vdd vdd sg13_lv_pmos w=4u l=0.13u
xn y a vss vss sg13_lv_nmos w=2u l=0.13u
.ends bench_inverter

.subckt bench_pin vdd vss source pin
* 1 kOhm of rppd as the driver's source impedance
xr source pin vss rppd w=0.5u l=1.9u
.ends bench_pin

* supplies, mux on its own for power
vsupply vdd 0 {vdd}
vmux vdd_mux 0 {vdd}

* ring at band 1, which reaches 1 GHz inside the outer window at every corner
vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 {vdd}
vtune tune 0 {vtune}
xrtune tune vctrl 0 rppd w=1u l=54.24u b=0
xbias vdd 0 enable ipump iring iamp icomp bias
xcontrol vdd 0 enable iring vctrl pbias nbias ring_control
xring vdd 0 enable pbias nbias band2 band1 band0 ring_out ring_core
* Start the ring off its balanced operating point, which a noiseless run can hold for tens of ns.
.ic v(ring_out)=0

* output path as in the top level
xbuffer vdd 0 ring_out tap drive clk_out clock_buffer
xmux vdd_mux 0 tap ref select_vco select_ref drive clock_mux
xprescaler vdd 0 tap prescaled prescaler
xdivider_input_n divider_input prescaled 0 0 sg13_lv_nmos w=1u l=0.13u
xdivider_input_p divider_input prescaled vdd vdd sg13_lv_pmos w=2u l=0.13u

* reference, rising edges at phase + k 20 ns
* A repeating PWL (r=0) froze the run at slow_best_passives with select_delay 0.95n, in zero-length steps at the
* start of a reference period, where the wrap from the last point back to the first is a corner of zero length.
* The pulse source has no such corner.
vreference reference_source 0 pulse(0 {vdd} {phase} 50p 50p 9.95n 20n)
xreference1 vdd 0 reference_source reference_mid bench_inverter
xreference2 vdd 0 reference_mid ref bench_inverter

* sequencer, select_delay after reference edge k
* VCO mode to edge 2, both selects low to edge 4, bypass to edge 6, both low to edge 8, VCO mode to edge 10,
* then power-down with enable dropped at edge 12 and the output held low to the end.
vselect_vco select_vco_source 0 pwl(0 {vco_start*vdd} {vco_drop} {vco_start*vdd} {vco_drop + 50p} 0 {vco_rise} 0
+ {vco_rise + 50p} {vdd} {vco_last_drop} {vdd} {vco_last_drop + 50p} 0) td={phase + select_delay}
xselect_vco vdd 0 select_vco_source select_vco bench_pin
vselect_ref select_ref_source 0 pwl(0 0 80n 0 80.05n {ref_level*vdd} 120n {ref_level*vdd} 120.05n 0)
+ td={phase + select_delay}
xselect_ref vdd 0 select_ref_source select_ref bench_pin
venable enable_source 0 pwl(0 {vdd} 240n {vdd} 240.05n 0) td={phase + select_delay}
xenable vdd 0 enable_source enable bench_pin

* loads: clock spine and estimated wires
xspine clk_out 0 cap_cmim w=9.95u l=9.95u
xw_ring ring_out 0 cparasitic c=5f
xw_tap tap 0 cparasitic c=15f
xw_drive drive 0 cparasitic c=5f
xw_prescaled prescaled 0 cparasitic c=5f
xw_ref ref 0 cparasitic c=10f
xw_select_vco select_vco 0 cparasitic c=10f
xw_select_ref select_ref 0 cparasitic c=10f

.control
set cycles = 25
set wr_singlescale
set wr_vecnames
setplot const

* sweep points, select_delay after the aligned rising tap edge
* The tap falls near 0.5 ns, where the first synchroniser flop closes, so the points crowd there, and two sit 50 and
* 100 ps before the next rising edge.
compose delays values 0.05n 0.2n 0.35n 0.44n 0.48n 0.5n 0.52n 0.56n 0.62n 0.8n 0.9n 0.95n
let points = length(delays)

* every run goes in pieces
* A piece must reach its end within piece_points time points, or the run fails naming the piece. A 10 ns piece
* takes about 510 points at the 20 ps step and at most 539 in this bench's runs at slow, typical and fast, so 2000
* is about four times the most an ordinary piece needs. A frozen run gains about 30 points a second.
let piece_length = 10e-9
let piece_points = 2000
let piece = 0
let piece_end = 0
let limit = 0
let total = 0
let last = 0

* vctrl for 1 GHz: runs at 0.5 vdd and a step towards the target, then secant steps within the outer window
* The reference drifts against the free-running ring by the frequency error, 10 ps a reference period at 0.05%.
let target = 1e9
let tolerance = 5e-4
let tries = vector(6)
let found = vector(6)

* stage 0 searches vctrl, stage 1 runs the aligned sequence, stage 2 the sweep points
let stage = 0
let step = 0
let ran = 0
let stop = 30e-9
while stage < 3
  let ran = stage

  * this run's parameters
  if ran = 0
    if step = 1
      let level = 0.65*$supply
      if found[0] > target
        let level = 0.35*$supply
      end
      set level = "$&level"
    end
    if step > 1
      let slope = (found[step-1] - found[step-2])/(tries[step-1] - tries[step-2])
      let level = tries[step-1] + (target - found[step-1])/slope
      let level = max(0.2*$supply, min(0.8*$supply, level))
      set level = "$&level"
    end
    if step > 0
      echo "mux: vctrl $level"
      alterparam vtune = $level
    end
  end
  if ran = 1
    alterparam phase = $phase
    let stop = $phase + 285e-9
  end
  if ran = 2
    let delay = delays[step]
    set delay = "$&delay"
    alterparam vco_start = 0
    alterparam vco_drop = 1e-9
    alterparam vco_rise = 5e-9
    alterparam vco_last_drop = 25e-9
    alterparam ref_level = 0
    alterparam select_delay = $delay
    let stop = $phase + delays[step] + 33e-9
  end
  reset

  * transient in pieces
  * At 5 ps steps the duty error read 0.043 points lower and the shortest pulse 0.0002 of a period lower at typical,
  * in 2.1 times the time.
  delete all
  let piece = 1
  let piece_end = min(piece_length, stop)
  let limit = piece_points
  set piece_end = "$&piece_end"
  set limit = "$&limit"
  stop after $limit
  stop when time > $piece_end
  tran 20p $&stop
  while 1
    let total = length(time)
    let last = time[total-1]
    if last > stop - 1e-12
      break
    end
    if last < piece_end
      echo "mux: stage $&ran run $&step piece $&piece took $&piece_points points and stopped at $&last s"
      quit 1
    end
    delete all
    let piece = piece + 1
    let piece_end = min(piece*piece_length, stop)
    let limit = total + piece_points
    set piece_end = "$&piece_end"
    set limit = "$&limit"
    stop after $limit
    stop when time > $piece_end
    resume
  end
  delete all

  * search: frequency at this level
  if ran = 0
    if step = 0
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
      echo "mux: the ring did not start"
      quit 1
    end
    let found[step] = 10/(tstop - tstart)
    let tries[step] = $level
    let step = step + 1
    if abs(found[step-1] - target) < tolerance*target | step = 6
      let stage = 1
    end
  end

  * first reference edge on a rising tap edge, as in lock
  * The ring starts from the same state in every run, so the last search run gives the later runs' phase. The two
  * bench inverters of the reference take about 40 ps.
  if stage = 1 & ran = 0
    let align = -1
    meas tran align when v(tap)=$&half rise=1 td=8n
    if align < 0
      echo "mux: no tap edge to align the reference to"
      quit 1
    end
    let phase = align - 40e-12
    set phase = "$&phase"
  end

  * aligned sequence
  if ran = 1
    let vctrl_v = $level
    let half = v(vdd)[0]/2
    let low = 0.2*v(vdd)[0]
    let high = 0.8*v(vdd)[0]
    let settle = 10n
    let failed = 0

    * duty over whole cycles before the first select change, at the tap and at the mux output
    foreach node tap drive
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
        echo "mux: a crossing was not found at $node"
        quit 1
      end
      let span = risetimes[$cycles] - risetimes[0]
      let hightime = 0
      let k = 0
      while k < $cycles
        if falltimes[k] < risetimes[k] | falltimes[k] > risetimes[k+1]
          echo "mux: crossings out of order at $node"
          quit 1
        end
        let hightime = hightime + falltimes[k] - risetimes[k]
        let k = k + 1
      end
      let duty_{$node} = 100*hightime/span
      let span_{$node} = span
      let first_{$node} = risetimes[0]
      let last_{$node} = risetimes[$cycles]
    end
    if last_drive > $phase + 40e-9
      echo "mux: the duty cycles run past the first select change"
      quit 1
    end

    * the mux inverts, so its output's low time follows the tap's high time
    let duty_error_pct = abs(100 - duty_drive - duty_tap)
    let freq_mhz = $cycles/span_tap/1e6
    if abs(freq_mhz - 1000) > 10
      echo "mux: the VCO runs at $&freq_mhz MHz, more than 1% off 1000 MHz"
      quit 1
    end

    * 20-80 edges at the tap and at the mux output, worst of five cycles
    foreach node tap drive
      let edge = 0
      let edge_start = first_{$node} - 0.25e-9
      let k = 1
      while k <= 5
        let trise = -1
        let tfall = -1
        meas tran trise trig v($node) val=$&low rise=$&k td=$&edge_start targ v($node) val=$&high rise=$&k td=$&edge_start
        meas tran tfall trig v($node) val=$&high fall=$&k td=$&edge_start targ v($node) val=$&low fall=$&k td=$&edge_start
        if trise <= 0 | tfall <= 0
          echo "mux: edge measure failed at $node"
          quit 1
        end
        let edge = max(edge, max(trise, tfall))
        let k = k + 1
      end
      let edge_{$node} = edge*1e12
    end

    * VCO gate timing at bypass in and bypass out, and the clear's delays
    * vco_enable changes in the low half-period after a falling tap edge and must settle before the next rising one.
    let drop = -1
    let raise = -1
    meas tran drop when v(select_vco)=$&half fall=1
    meas tran raise when v(select_vco)=$&half rise=1
    if drop < 0 | raise < 0
      echo "mux: select_vco did not switch"
      quit 1
    end
    let closed = -1
    let opened = -1
    let cleared = -1
    let released = -1
    meas tran closed when v(xmux.vco_enable)=$&half fall=1 td=$&drop
    meas tran opened when v(xmux.vco_enable)=$&half rise=1 td=$&raise
    meas tran cleared when v(xmux.clear)=$&half rise=1 td=$&drop
    meas tran released when v(xmux.clear)=$&half fall=1 td=$&raise
    if closed < 0 | opened < 0 | cleared < 0 | released < 0
      echo "mux: the VCO gate or its clear did not switch"
      quit 1
    end
    let close_level = 2*half
    let open_level = 2*half
    meas tran close_level find v(tap) at=$&closed
    meas tran open_level find v(tap) at=$&opened
    if close_level > half | open_level > half
      echo "mux: tap was high, or not read, where the VCO gate switched"
      quit 1
    end
    let close_edge = -1
    let open_edge = -1
    meas tran close_edge when v(tap)=$&half rise=1 td=$&closed
    meas tran open_edge when v(tap)=$&half rise=1 td=$&opened
    if close_edge < 0 | open_edge < 0
      echo "mux: no tap edge after the VCO gate switched"
      quit 1
    end
    let gate_close_ns = (closed - drop)*1e9
    let close_margin_ps = (close_edge - closed)*1e12
    let open_margin_ps = (open_edge - opened)*1e12
    let clear_delay_ns = (cleared - drop)*1e9
    let clear_release_ns = (released - raise)*1e9

    * mux supply over the same whole cycles
    let imux = 1
    meas tran imux avg i(vmux) from=$&first_tap to=$&last_tap
    if imux >= 0
      echo "mux: supply current measure failed"
      quit 1
    end
    let power_uw = -imux*v(vdd)[0]*1e6

    echo "duty_error_pct = $&duty_error_pct"
    echo "duty_tap_pct = $&duty_tap"
    echo "duty_drive_pct = $&duty_drive"
    echo "freq_mhz = $&freq_mhz"
    echo "tap_edge_ps = $&edge_tap"
    echo "drive_edge_ps = $&edge_drive"
    echo "power_uw = $&power_uw"
    echo "gate_close_ns = $&gate_close_ns"
    echo "close_margin_ps = $&close_margin_ps"
    echo "open_margin_ps = $&open_margin_ps"
    echo "clear_delay_ns = $&clear_delay_ns"
    echo "clear_release_ns = $&clear_release_ns"
    echo "vctrl_v = $&vctrl_v"
    wrdata mux.dat v(clk_out) v(tap) v(select_vco) v(select_ref)

    * sweep list, one select_delay a line
    let step = 0
    while step < points
      let delay = delays[step]
      if step = 0
        echo "$&delay" > mux_sweep.txt
      else
        echo "$&delay" >> mux_sweep.txt
      end
      let step = step + 1
    end
    let stage = 2
    let step = 0
  end

  * sweep point: on frequency before select_vco rises, then the waveform for the pulse figure
  if ran = 2
    let half = v(vdd)[0]/2
    let tstart = -1
    let tstop = -1
    meas tran tstart when v(tap)=$&half rise=3
    meas tran tstop when v(tap)=$&half rise=13
    if tstart < 0 | tstop < 0
      echo "mux: sweep point $&step has no tap edges"
      quit 1
    end
    let freq_mhz = 10/(tstop - tstart)/1e6
    if abs(freq_mhz - 1000) > 10
      echo "mux: the VCO runs at $&freq_mhz MHz at sweep point $&step, more than 1% off 1000 MHz"
      quit 1
    end
    echo "mux: sweep point $&step, select_delay $delay, $&total points, VCO at $&freq_mhz MHz"
    set index = "$&step"
    set name = mux_sweep_{$index}.dat
    wrdata $name v(clk_out) v(tap) v(select_vco) v(select_ref)
    let step = step + 1
    if step = points
      let stage = 3
    end
  end
end
.endc
.end
