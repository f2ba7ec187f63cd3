Gyrex clock buffer on the ring at the loop's band and vctrl for 800, 900 and 1000 MHz, duty and edge into the clock spine

* The operating point at 0.65 vdd failed at ss, 1.14 V, -40 C with the default 100 iterations.
* In signoff sim at typical, slow and fast on the extracted ring, direct Newton failed at every operating point
* of this bench after its 500 iterations and dynamic gmin stepping converged, so noopiter goes straight to the
* stepping.
.option method=trap itl1=500 itl2=500 noopiter
.param level=0.5
.param bit2=1 bit1=0 bit0=0

.subckt bench_inverter vdd vss a y
xp y a vdd vdd sg13_lv_pmos w=4u l=0.13u
xn y a vss vss sg13_lv_nmos w=2u l=0.13u
.ends bench_inverter

* supplies, buffer on its own for power
vsupply vdd 0 {vdd}
vbuffer vddb 0 {vdd}
venable enable 0 {vdd}

* ring at the band code and vctrl level (a fraction of vdd) set below, vctrl through a filter-sized resistor
vband2 band2 0 {bit2*vdd}
vband1 band1 0 {bit1*vdd}
vband0 band0 0 {bit0*vdd}
vtune tune 0 {level*vdd}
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

.control
* Twelve whole cycles read the same duty as 25 to 0.0001 points and the same edge, in three quarters of the
* sample's time (buffer bench at typical, mismatch sample 2, working tree of b088206).
set cycles = 12
set targets = ( 800 900 1000 )

* Each run is a new plot, so values that cross runs are kept in the const plot or in variables.
setplot const
let cache = -1*unitvec(8)
let bands = vector(3)
let levels = vector(3)
let freqs = vector(3)
let duties = vector(3)
let edges = vector(3)
let tries = vector(5)
let found = vector(5)
let target = 0
let code = 0
let band = 0
let mask = 0
let prefix = 0
let fast_seen = 0
let slow_seen = 0
let count = 0
let fast_count = 0
let slow_count = 0
let last_step = 0
let step = 0
let level = 0
let best = 0
let stop = 0
let k = 0
let index = 0
let power_uw = 0
let duty_ring_pct = 0
let duty_tap_pct = 0
let settle = 10n
let supply = @vsupply[dc]
let setting = 0
let check = 0
let timestep = 0
let after = 0
let needed = 0
let limit = 0

* Codes and vctrl are set with alter, so the circuit is parsed once and keeps its mismatch sample. A run is
* paused with stop after N points and resumed until the rises that it is read for are in, and then left.
* Delete all clears the last run's pause, which would otherwise stop the next run too. The first pause of
* every run logs "Too many iterations without convergence", which is ngspice's text for that pause. A rise
* is counted only where two points after td lie strictly on either side of half, so meas finds every rise
* that was counted.

foreach mhz $targets
  let target = $mhz*1e6

  * band search at vmid as the control logic runs it
  * A code's count is its most likely count of fb over 32 reference cycles. On the chip the fb phase at the
  * window's start picks one of the two whole counts, so a code within half a count of a tie can go the other
  * way. Each code's frequency at 0.5 vdd is run once and shared by the three targets.
  let code = 4
  let mask = 4
  let prefix = 0
  let fast_seen = 0
  let slow_seen = 0
  let last_step = 0
  let step = 0
  while step < 4
    if cache[code] < 0
      let b2 = floor(code/4)
      let b1 = floor(code/2) - 2*b2
      let b0 = code - 2*floor(code/2)
      let setting = b2*supply
      alter vband2 dc = $&setting
      let setting = b1*supply
      alter vband1 dc = $&setting
      let setting = b0*supply
      alter vband0 dc = $&setting
      let setting = 0.5*supply
      alter vtune dc = $&setting
      * 20 ns holds 3 ns of start and 9 periods down to 529 MHz, below the slowest code at slow.
      let timestep = 20p
      let after = 3n
      let needed = 9
      let limit = 20n
      let check = ceil(6n/20p)
      set watch = ( ring_out )
      delete all
      stop after $&check
      tran 20p 20n

      * run on to the crossings
      let polls = 0
      while polls < 400
        let n = length(time)
        let now = time[n-1]
        let half = v(vdd)[0]/2
        let waiting = 0
        let ahead = 100p
        foreach node $watch
          let below = v($node) lt half
          let above = v($node) gt half
          let later = time gt after
          let crossed = below[0,n-2]*above[1,n-1]*later[0,n-2]
          let rises = floor(mean(crossed)*length(crossed) + 0.5)
          if rises < needed
            let waiting = 1
            if rises >= 2
              let moments = time[1,n-1]*crossed
              let latest = vecmax(moments)
              let earliest = vecmin(moments + 1 - crossed)
              let period = (latest - earliest)/(rises - 1)
              let ahead = max(ahead, earliest + (needed - 0.9)*period - now)
            else
              let ahead = max(ahead, 500p)
            end
          end
        end
        if waiting = 0 | now >= limit
          break
        end
        let check = n + ceil(ahead/timestep) + 2
        delete all
        stop after $&check
        resume
        let polls = polls + 1
      end

      let half = v(vdd)[0]/2
      let tstart = -1
      let tstop = -1
      meas tran tstart when v(ring_out)=$&half rise=1 td=3n
      meas tran tstop when v(ring_out)=$&half rise=9 td=3n
      if tstart < 0 | tstop < 0
        echo "buffer: the ring did not start at code $&code"
        quit 1
      end
      let cache[code] = 8/(tstop - tstart)
    end
    let count = floor(32*cache[code]/target + 0.5)
    if last_step > 0
      let fast_count = count
      break
    end
    if count >= 32
      let prefix = code
      let fast_count = count
      let fast_seen = 1
    else
      let slow_count = count
      let slow_seen = 1
    end
    let mask = floor(mask/2)
    if mask > 0
      let code = prefix + mask
    else
      if fast_seen > 0
        break
      end
      let code = 0
      let last_step = 1
    end
    let step = step + 1
  end

  * the nearer of the two codes around the target, the faster on a tie
  let band = prefix
  let count = fast_count
  if slow_seen > 0
    if abs(slow_count - 32) < abs(fast_count - 32)
      let band = prefix + 1
      let count = slow_count
    end
  end
  if abs(count - 32) > 4
    echo "buffer: the band search fails at $mhz MHz, code $&band counts $&count against 32 at vmid"
    quit 1
  end

  * vctrl for the target within the outer window, secant steps from the band's run at vmid
  * The first step takes the ring's gain as its own frequency per vdd, within a factor of two of the gain over the
  * window at every corner.
  * Short runs hold 3 ns of start and 9 periods at 0.75 of the target.
  let tries[0] = 0.5
  let found[0] = cache[band]
  let best = 0
  let k = 0
  let stop = 3n + 9/(0.75*target)
  let b2 = floor(band/4)
  let b1 = floor(band/2) - 2*b2
  let b0 = band - 2*floor(band/2)
  let setting = b2*supply
  alter vband2 dc = $&setting
  let setting = b1*supply
  alter vband1 dc = $&setting
  let setting = b0*supply
  alter vband0 dc = $&setting
  while k < 4
    if abs(found[k] - target) < 2e-3*target
      break
    end
    if k = 0
      let level = 0.5 + target/found[0] - 1
    else
      let level = tries[k] + (target - found[k])*(tries[k] - tries[k-1])/(found[k] - found[k-1])
    end
    let level = max(0.2, min(0.8, level))
    if level = tries[k]
      break
    end
    set level = "$&level"
    let setting = level*supply
    alter vtune dc = $&setting
    let timestep = 20p
    let after = 3n
    let needed = 9
    let limit = stop
    let check = ceil((3n + 8/target)/20p)
    set watch = ( ring_out )
    delete all
    stop after $&check
    tran 20p $&stop

    * run on to the crossings
    let polls = 0
    while polls < 400
      let n = length(time)
      let now = time[n-1]
      let half = v(vdd)[0]/2
      let waiting = 0
      let ahead = 100p
      foreach node $watch
        let below = v($node) lt half
        let above = v($node) gt half
        let later = time gt after
        let crossed = below[0,n-2]*above[1,n-1]*later[0,n-2]
        let rises = floor(mean(crossed)*length(crossed) + 0.5)
        if rises < needed
          let waiting = 1
          if rises >= 2
            let moments = time[1,n-1]*crossed
            let latest = vecmax(moments)
            let earliest = vecmin(moments + 1 - crossed)
            let period = (latest - earliest)/(rises - 1)
            let ahead = max(ahead, earliest + (needed - 0.9)*period - now)
          else
            let ahead = max(ahead, 500p)
          end
        end
      end
      if waiting = 0 | now >= limit
        break
      end
      let check = n + ceil(ahead/timestep) + 2
      delete all
      stop after $&check
      resume
      let polls = polls + 1
    end

    let half = v(vdd)[0]/2
    let tstart = -1
    let tstop = -1
    meas tran tstart when v(ring_out)=$&half rise=1 td=3n
    meas tran tstop when v(ring_out)=$&half rise=9 td=3n
    if tstart < 0 | tstop < 0
      echo "buffer: the ring ran below 0.75 of $mhz MHz at vctrl $level vdd"
      quit 1
    end
    let k = k + 1
    let tries[k] = level
    let found[k] = 8/(tstop - tstart)
    if abs(found[k] - target) < abs(found[best] - target)
      let best = k
    end
  end
  if abs(found[best] - target) > 0.01*target
    let freq_mhz = found[best]/1e6
    echo "buffer: code $&band gives at best $&freq_mhz MHz in the outer window, more than 1% off $mhz MHz"
    quit 1
  end
  let level = tries[best]

  * A 10 ns settle is enough: against 40 ns the duty moved by at most 0.005 points at the output at typical, on
  * bands 2 and 5 at vmid.
  * At most 10 ps a step: against 5 ps the duty moved by 0.006% and the edge by 0.9 ps at typical and fast, in 60%
  * of the time.
  let setting = level*supply
  alter vtune dc = $&setting
  let stop = settle + ($cycles + 3)/target
  let timestep = 10p
  let after = settle
  let needed = $cycles + 1
  let limit = stop
  let check = ceil((settle + ($cycles - 1)/target)/10p)
  set watch = ( ring_out tap out )
  delete all
  stop after $&check
  tran 10p $&stop

  * run on to the crossings
  let polls = 0
  while polls < 400
    let n = length(time)
    let now = time[n-1]
    let half = v(vdd)[0]/2
    let waiting = 0
    let ahead = 100p
    foreach node $watch
      let below = v($node) lt half
      let above = v($node) gt half
      let later = time gt after
      let crossed = below[0,n-2]*above[1,n-1]*later[0,n-2]
      let rises = floor(mean(crossed)*length(crossed) + 0.5)
      if rises < needed
        let waiting = 1
        if rises >= 2
          let moments = time[1,n-1]*crossed
          let latest = vecmax(moments)
          let earliest = vecmin(moments + 1 - crossed)
          let period = (latest - earliest)/(rises - 1)
          let ahead = max(ahead, earliest + (needed - 0.9)*period - now)
        else
          let ahead = max(ahead, 500p)
        end
      end
    end
    if waiting = 0 | now >= limit
      break
    end
    let check = n + ceil(ahead/timestep) + 2
    delete all
    stop after $&check
    resume
    let polls = polls + 1
  end

  let half = v(vdd)[0]/2
  let low = 0.2*v(vdd)[0]
  let high = 0.8*v(vdd)[0]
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
      echo "buffer: a crossing was not found at $node at $mhz MHz"
      quit 1
    end
    let span = risetimes[$cycles] - risetimes[0]
    let hightime = 0
    let k = 0
    while k < $cycles
      if falltimes[k] < risetimes[k] | falltimes[k] > risetimes[k+1]
        echo "buffer: crossings out of order at $node at $mhz MHz"
        quit 1
      end
      let hightime = hightime + falltimes[k] - risetimes[k]
      let k = k + 1
    end
    let duty_{$node} = 100*hightime/span
  end
  let last = risetimes[$cycles]
  let freq = $cycles/span
  if abs(freq - target) > 0.01*target
    let freq_mhz = freq/1e6
    echo "buffer: the ring runs at $&freq_mhz MHz on code $&band, more than 1% off $mhz MHz"
    quit 1
  end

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
      echo "buffer: edge measure failed at $mhz MHz"
      quit 1
    end
    let edge = max(edge, max(trise, tfall))
    let k = k + 1
  end

  * buffer supply at 1 GHz
  if $mhz = 1000
    let ibuf = 1
    meas tran ibuf avg i(vbuffer) from=$&first to=$&last
    if ibuf >= 0
      echo "buffer: supply current measure failed"
      quit 1
    end
    let power_uw = -ibuf*v(vdd)[0]*1e6
    let duty_ring_pct = duty_ring_out
    let duty_tap_pct = duty_tap
  end

  let bands[index] = band
  let levels[index] = level*v(vdd)[0]
  let freqs[index] = freq/1e6
  let duties[index] = duty_out
  let edges[index] = edge*1e12
  let index = index + 1
end

* worst duty, farthest from 50%, and slowest edge over the targets
let worst = 0
let edge_ps = edges[0]
let index = 1
while index < 3
  if abs(duties[index] - 50) > abs(duties[worst] - 50)
    let worst = index
  end
  let edge_ps = max(edge_ps, edges[index])
  let index = index + 1
end
let duty_pct = duties[worst]

echo "duty_pct = $&duty_pct"
echo "edge_ps = $&edge_ps"
echo "power_uw = $&power_uw"
echo "duty_ring_pct = $&duty_ring_pct"
echo "duty_tap_pct = $&duty_tap_pct"
let index = 0
foreach mhz $targets
  let value = duties[index]
  echo "duty_{$mhz}_pct = $&value"
  let value = bands[index]
  echo "band_{$mhz} = $&value"
  let value = levels[index]
  echo "vctrl_{$mhz}_v = $&value"
  let value = freqs[index]
  echo "freq_{$mhz}_mhz = $&value"
  let value = edges[index]
  echo "edge_{$mhz}_ps = $&value"
  let index = index + 1
end
.endc
.end
