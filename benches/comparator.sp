Gyrex window comparator thresholds and kickback into vcap

.option method=trap

* supplies, the comparator on its own for power
vsupply vdd 0 {vdd}
vcomparator vddc 0 {vdd}
venable enable 0 {vdd}

* bias, its other outputs loaded as their consumers' diode-connected PMOS
xbias vdd 0 enable ipump iring iamp icomp bias
xload_ipump ipump ipump vdd vdd sg13_lv_pmos w=4u l=1u
xload_iring iring iring vdd vdd sg13_lv_pmos w=20u l=1u ng=10
xload_iamp iamp iamp vdd vdd sg13_lv_pmos w=2u l=2u
xw_icomp icomp 0 cparasitic c=20f

* reference clock, 50 MHz, through an inverter driver
vclock clock_source 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
xdriver_n1 clock_b clock_source 0 0 sg13_lv_nmos w=1u l=0.13u
xdriver_p1 clock_b clock_source vdd vdd sg13_lv_pmos w=2u l=0.13u
xdriver_n2 clk clock_b 0 0 sg13_lv_nmos w=2u l=0.13u
xdriver_p2 clk clock_b vdd vdd sg13_lv_pmos w=4u l=0.13u
xw_clk clk 0 cparasitic c=10f

* vcap ramps across each threshold at 1 mV a cycle, up then down, and pauses
* at each ideal threshold; 24 pF holds it and vkick reads the comparator's current
vramp ramp 0 pwl(0n {0.2*vdd-0.016} 300n {0.2*vdd-0.016} 620n {0.2*vdd} 760n {0.2*vdd}
+ 1080n {0.2*vdd+0.016} 1180n {0.35*vdd-0.016} 1340n {0.35*vdd-0.016} 1660n {0.35*vdd}
+ 1800n {0.35*vdd} 2120n {0.35*vdd+0.016} 2220n {0.65*vdd-0.016} 2380n {0.65*vdd-0.016}
+ 2700n {0.65*vdd} 2840n {0.65*vdd} 3160n {0.65*vdd+0.016} 3260n {0.8*vdd-0.016}
+ 3420n {0.8*vdd-0.016} 3740n {0.8*vdd} 3880n {0.8*vdd} 4200n {0.8*vdd+0.016} 4300n {0.8*vdd+0.016}
+ 4460n {0.8*vdd+0.016} 4780n {0.8*vdd} 4920n {0.8*vdd} 5240n {0.8*vdd-0.016} 5340n {0.65*vdd+0.016}
+ 5500n {0.65*vdd+0.016} 5820n {0.65*vdd} 5960n {0.65*vdd} 6280n {0.65*vdd-0.016}
+ 6380n {0.35*vdd+0.016} 6540n {0.35*vdd+0.016} 6860n {0.35*vdd} 7000n {0.35*vdd}
+ 7320n {0.35*vdd-0.016} 7420n {0.2*vdd+0.016} 7580n {0.2*vdd+0.016} 7900n {0.2*vdd} 8040n {0.2*vdd}
+ 8360n {0.2*vdd-0.016})
xrramp ramp filtered 0 rppd w=4u l=3u b=0
xc1a filtered 0 cap_cmim w=44.67u l=44.67u
xc1b filtered 0 cap_cmim w=44.67u l=44.67u
xc1c filtered 0 cap_cmim w=44.67u l=44.67u
xc1d filtered 0 cap_cmim w=44.67u l=44.67u
xc1e filtered 0 cap_cmim w=44.67u l=44.67u
xc1f filtered 0 cap_cmim w=44.67u l=44.67u
xc1g filtered 0 cap_cmim w=44.67u l=44.67u
xc1h filtered 0 cap_cmim w=44.67u l=44.67u
vkick filtered vcap 0
xw_vcap vcap 0 cparasitic c=20f

xdut vddc 0 enable icomp clk vcap vmid outer_high inner_high inner_low outer_low window_comparator

* loads: preset switch wire on vmid, logic inputs on the flags
xw_vmid vmid 0 cparasitic c=20f
xw_outer_high outer_high 0 cparasitic c=5f
xw_inner_high inner_high 0 cparasitic c=5f
xw_inner_low inner_low 0 cparasitic c=5f
xw_outer_low outer_low 0 cparasitic c=5f

.tran 100p 8400n
.control
run
let supply = v(vdd)[0]
let half = supply/2
let worst = 0

* thresholds, from vcap where each flag moves
let tx = -1
let tlast = -1
meas tran tx when v(outer_low)=$&half cross=1 from=300n to=1080n
meas tran tlast when v(outer_low)=$&half cross=last from=300n to=1080n
if tx < 0
  echo "comparator: no outer_low decision in its rising ramp"
  quit 1
end
if tlast > tx
  echo "comparator: outer_low toggled more than once in its rising ramp"
  quit 1
end
let vx = -1
meas tran vx find v(vcap) at=$&tx
let error = 1000*(vx - 0.2*supply)
let worst = max(worst, abs(error))
echo "outer_low_up_mv = $&error"

let tx = -1
let tlast = -1
meas tran tx when v(inner_low)=$&half cross=1 from=1340n to=2120n
meas tran tlast when v(inner_low)=$&half cross=last from=1340n to=2120n
if tx < 0
  echo "comparator: no inner_low decision in its rising ramp"
  quit 1
end
if tlast > tx
  echo "comparator: inner_low toggled more than once in its rising ramp"
  quit 1
end
let vx = -1
meas tran vx find v(vcap) at=$&tx
let error = 1000*(vx - 0.35*supply)
let worst = max(worst, abs(error))
echo "inner_low_up_mv = $&error"

let tx = -1
let tlast = -1
meas tran tx when v(inner_high)=$&half cross=1 from=2380n to=3160n
meas tran tlast when v(inner_high)=$&half cross=last from=2380n to=3160n
if tx < 0
  echo "comparator: no inner_high decision in its rising ramp"
  quit 1
end
if tlast > tx
  echo "comparator: inner_high toggled more than once in its rising ramp"
  quit 1
end
let vx = -1
meas tran vx find v(vcap) at=$&tx
let error = 1000*(vx - 0.65*supply)
let worst = max(worst, abs(error))
echo "inner_high_up_mv = $&error"

let tx = -1
let tlast = -1
meas tran tx when v(outer_high)=$&half cross=1 from=3420n to=4200n
meas tran tlast when v(outer_high)=$&half cross=last from=3420n to=4200n
if tx < 0
  echo "comparator: no outer_high decision in its rising ramp"
  quit 1
end
if tlast > tx
  echo "comparator: outer_high toggled more than once in its rising ramp"
  quit 1
end
let vx = -1
meas tran vx find v(vcap) at=$&tx
let error = 1000*(vx - 0.8*supply)
let worst = max(worst, abs(error))
echo "outer_high_up_mv = $&error"

let tx = -1
let tlast = -1
meas tran tx when v(outer_high)=$&half cross=1 from=4460n to=5240n
meas tran tlast when v(outer_high)=$&half cross=last from=4460n to=5240n
if tx < 0
  echo "comparator: no outer_high decision in its falling ramp"
  quit 1
end
if tlast > tx
  echo "comparator: outer_high toggled more than once in its falling ramp"
  quit 1
end
let vx = -1
meas tran vx find v(vcap) at=$&tx
let error = 1000*(vx - 0.8*supply)
let worst = max(worst, abs(error))
echo "outer_high_down_mv = $&error"

let tx = -1
let tlast = -1
meas tran tx when v(inner_high)=$&half cross=1 from=5500n to=6280n
meas tran tlast when v(inner_high)=$&half cross=last from=5500n to=6280n
if tx < 0
  echo "comparator: no inner_high decision in its falling ramp"
  quit 1
end
if tlast > tx
  echo "comparator: inner_high toggled more than once in its falling ramp"
  quit 1
end
let vx = -1
meas tran vx find v(vcap) at=$&tx
let error = 1000*(vx - 0.65*supply)
let worst = max(worst, abs(error))
echo "inner_high_down_mv = $&error"

let tx = -1
let tlast = -1
meas tran tx when v(inner_low)=$&half cross=1 from=6540n to=7320n
meas tran tlast when v(inner_low)=$&half cross=last from=6540n to=7320n
if tx < 0
  echo "comparator: no inner_low decision in its falling ramp"
  quit 1
end
if tlast > tx
  echo "comparator: inner_low toggled more than once in its falling ramp"
  quit 1
end
let vx = -1
meas tran vx find v(vcap) at=$&tx
let error = 1000*(vx - 0.35*supply)
let worst = max(worst, abs(error))
echo "inner_low_down_mv = $&error"

let tx = -1
let tlast = -1
meas tran tx when v(outer_low)=$&half cross=1 from=7580n to=8360n
meas tran tlast when v(outer_low)=$&half cross=last from=7580n to=8360n
if tx < 0
  echo "comparator: no outer_low decision in its falling ramp"
  quit 1
end
if tlast > tx
  echo "comparator: outer_low toggled more than once in its falling ramp"
  quit 1
end
let vx = -1
meas tran vx find v(vcap) at=$&tx
let error = 1000*(vx - 0.2*supply)
let worst = max(worst, abs(error))
echo "outer_low_down_mv = $&error"

* kickback in the holds, once vcap has settled: the largest swing within a cycle of the
* charge drawn since the cycle began, sampled every 0.25 ns, less the cycle's steady drift
compose kick_from values 180n 700n 1260n 1740n 2300n 2780n 3340n 3820n 4380n 4860n 5420n 5900n 6460n 6940n 7500n 7980n
compose kick_to values 300n 760n 1340n 1800n 2380n 2840n 3420n 3880n 4460n 4920n 5500n 5960n 6540n 7000n 7580n 8040n
let kick = 0
let n = 0
while n < length(kick_from)
  let edge = 5n + 20n*ceil((kick_from[n] - 4.5n)/20n)
  while edge + 19.5n <= kick_to[n]
    let start = edge - 0.5n
    let samples = vector(81)*0
    let j = 1
    while j <= 80
      let until = start + j*0.25n
      let charge = 1
      meas tran charge integ i(vkick) from=$&start to=$&until
      if abs(charge) > 1e-12
        echo "comparator: a kickback integral failed"
        quit 1
      end
      let samples[j] = charge
      let j = j + 1
    end
    let swing = samples - samples[80]*vector(81)/80
    let kick = max(kick, vecmax(swing) - vecmin(swing))
    let edge = edge + 20n
  end
  let n = n + 1
end
let thr_err_mv = worst
let kickback_fc = 1e15*kick

let vmid_found = -1
let icomparator = 1
meas tran vmid_found avg v(vmid) from=100n to=300n
meas tran icomparator avg i(vcomparator) from=100n to=300n
if vmid_found < 0 | icomparator >= 0
  echo "comparator: vmid or supply measure failed"
  quit 1
end
let vmid_err_mv = 1000*(vmid_found - half)
let power_uw = -icomparator*supply*1e6

echo "thr_err_mv = $&thr_err_mv"
echo "kickback_fc = $&kickback_fc"
echo "vmid_err_mv = $&vmid_err_mv"
echo "power_uw = $&power_uw"
.endc
.end
