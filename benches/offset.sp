Gyrex static phase offset bench

.subckt bench_inverter in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=4u l=0.13u
xn out in vss vss sg13_lv_nmos w=2u l=0.13u
.ends bench_inverter

.subckt bench_clock_inverter in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u
xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends bench_clock_inverter

* 1 kOhm of rppd as a static pin's source impedance
.subckt bench_pin source pin vss
xr source pin vss rppd w=0.5u l=1.9u
.ends bench_pin

.param period=20n
.param first=0
.param delay=0

vsupply vdd 0 {vdd}
vbench bench_vdd 0 {vdd}

* static pins
venable enable_source 0 {vdd}
xenable enable_source enable 0 bench_pin
* Preset holds vctrl at vmid until 2 ns after the first edges, which clear the detector's power-up state.
vpreset preset_source 0 pwl(0 {vdd} {first - delay + 2n} {vdd} {first - delay + 2.05n} 0)
xpreset preset_source preset 0 bench_pin
vdivider_reset divider_reset_source 0 pwl(0 {vdd} 2.2n {vdd} 2.25n 0)
xdivider_reset divider_reset_source divider_reset 0 bench_pin
vm3 m3_source 0 {vdd}
vm2 m2_source 0 0
vm1 m1_source 0 {vdd}
vm0 m0_source 0 0
xm3 m3_source m3 0 bench_pin
xm2 m2_source m2 0 bench_pin
xm1 m1_source m1 0 bench_pin
xm0 m0_source m0 0 bench_pin

* reference through the loop bench's driver; delay moves it earlier, so fb comes that much later
vreference reference_source 0 pulse(0 {vdd} {first - delay} 50p 50p {period/2 - 50p} {period})
xreference1 reference_source reference_mid bench_vdd 0 bench_inverter
xreference2 reference_mid ref bench_vdd 0 bench_inverter

* fb from the divider at M = 10, clocked at 500 MHz through a stand-in for the prescaler's output
vclock clock_source 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
xclock1 clock_source clock_mid bench_vdd 0 bench_clock_inverter
xclock2 clock_mid clock bench_vdd 0 bench_clock_inverter
xdivider vdd 0 clock divider_reset m3 m2 m1 m0 fb divider

* detector, pump, filter and window comparator as in the top level
xbias vdd 0 enable ipump iring iamp icomp bias
xring_load iring iring vdd vdd sg13_lv_pmos w=8u l=1u
xpfd vdd 0 ref fb up upb dn dnb pfd
xpump vdd 0 ipump iamp up upb dn dnb preset vmid pump_out charge_pump
vpump_meter pump_out vctrl 0
xfilter vctrl 0 vcap loop_filter
vkick_meter vcap window_in 0
xwindow vdd 0 enable icomp ref window_in vmid outer_high inner_high inner_low outer_low window_comparator
.ic v(vctrl)={vdd/2} v(vcap)={vdd/2}

* wire loads of the top level
xw_ref ref 0 cparasitic c=10f
xw_fb fb 0 cparasitic c=10f
xw_up up 0 cparasitic c=4f
xw_upb upb 0 cparasitic c=4f
xw_dn dn 0 cparasitic c=4f
xw_dnb dnb 0 cparasitic c=4f
xw_vctrl vctrl 0 cparasitic c=20f
xw_vcap vcap 0 cparasitic c=20f
xw_vmid vmid 0 cparasitic c=20f
xw_ipump ipump 0 cparasitic c=20f
xw_iamp iamp 0 cparasitic c=20f
xw_icomp icomp 0 cparasitic c=20f
xflag1 outer_high 0 cparasitic c=5f
xflag2 inner_high 0 cparasitic c=5f
xflag3 inner_low 0 cparasitic c=5f
xflag4 outer_low 0 cparasitic c=5f

* second pump with static drive for the up and down currents, vctrl held at vdd/2 through 100 Ohm
xbias_static vdd 0 enable ipump_static iring_static iamp_static icomp_static bias
xring_load_static iring_static iring_static vdd vdd sg13_lv_pmos w=8u l=1u
xcomp_load_static icomp_static icomp_static vdd vdd sg13_lv_pmos w=4u l=1u
vup_static up_static_source 0 0
vdn_static dn_static_source 0 0
xup_static1 up_static_source upb_static bench_vdd 0 bench_inverter
xup_static2 upb_static up_static bench_vdd 0 bench_inverter
xdn_static1 dn_static_source dnb_static bench_vdd 0 bench_inverter
xdn_static2 dnb_static dn_static bench_vdd 0 bench_inverter
vpreset_static preset_static_source 0 0
xpreset_static preset_static_source preset_static 0 bench_pin
xpump_static vdd 0 ipump_static iamp_static up_static upb_static dn_static dnb_static preset_static vmid
+ static_out charge_pump
vhold_meter static_out hold_pin 0
vhold hold 0 {vdd/2}
xhold hold hold_pin 0 rppd w=4u l=1.5u

.options method=trap reltol=1e-4

.control
let vd = 0
let iup = -1
let idn = -1

* up and down currents
op
let const.vd = v(vdd)
alter vup_static dc = const.vd
op
let const.iup = i(vhold_meter)
alter vup_static dc = 0
alter vdn_static dc = const.vd
op
let const.idn = -i(vhold_meter)
setplot const
if iup < 20e-6 | idn < 20e-6
  echo "pump currents not measured: up $&iup A, down $&idn A"
  quit 1
end
let icp_up_ua = 1e6*iup
let icp_down_ua = 1e6*idn
echo "icp_up_ua = $&icp_up_ua"
echo "icp_down_ua = $&icp_down_ua"

* place the reference edge on fb's second rising edge
let half = vd/2
let first_guess = 9.17e-9
let fb_cal = -1
let ref_cal = -1
alterparam first = $&first_guess
reset
tran 5p 32n 0 100p
meas tran fb_cal when v(fb)=$&half rise=2
meas tran ref_cal when v(ref)=$&half rise=2
setplot const
if fb_cal < 0 | ref_cal < 0
  echo "calibration edges not found"
  quit 1
end
let aligned = first_guess + fb_cal - ref_cal

* three delays of fb after the reference; the fourth and fifth cycles are measured
let delays = vector(3)
let delays[0] = -30e-12
let delays[1] = 0
let delays[2] = 30e-12
let skew = vector(3)
let net = vector(3)
let upq = vector(3)
let downq = vector(3)
let switchq = vector(3)
let kickq = vector(3)
let k = 0
while k < 3
  let d = delays[k]
  alterparam first = $&aligned
  alterparam delay = $&d
  reset
  tran 5p 106n 0 100p
  foreach m tr4 tr5 tf4 tf5 ur ufa dr dfa
    let $m = -1
  end
  meas tran tr4 when v(ref)=$&half rise=4
  meas tran tr5 when v(ref)=$&half rise=5
  meas tran tf4 when v(fb)=$&half rise=4
  meas tran tf5 when v(fb)=$&half rise=5
  if tr5 < 0
    echo "reference edges not found at delay $&d"
    quit 1
  end
  let w4 = tr4 - 5e-9
  let w5 = tr5 - 5e-9
  let w6 = tr5 + 15e-9
  meas tran ur when v(up)=$&half rise=1 from=$&w5
  meas tran dr when v(dn)=$&half rise=1 from=$&w5
  meas tran ufa when v(up)=$&half fall=1 from=$&w5
  meas tran dfa when v(dn)=$&half fall=1 from=$&w5
  foreach m tr4 tr5 tf4 tf5 ur ufa dr dfa
    if $m < 0
      echo "measure $m failed at delay $&d"
      quit 1
    end
  end
  let q4 = 0
  let q5 = 0
  let kick = 0
  meas tran q4 integ i(vpump_meter) from=$&w4 to=$&w5
  meas tran q5 integ i(vpump_meter) from=$&w5 to=$&w6
  meas tran kick integ i(vkick_meter) from=$&w5 to=$&w6
  if abs(q5 - q4) > 0.05e-15
    echo "pump charge not settled at delay $&d: $&q4 then $&q5 C"
    quit 1
  end
  let s = tf5 - tr5
  let const.skew[const.k] = s
  let const.upq[const.k] = const.iup*(ufa - ur)
  let const.downq[const.k] = const.idn*(dfa - dr)
  let const.switchq[const.k] = q5 - const.upq[const.k] + const.downq[const.k]
  let const.kickq[const.k] = -kick
  let const.net[const.k] = q5 - kick
  setplot const
  let k = k + 1
end

* charge per cycle against the edge skew, a straight line
let sm = mean(skew)
let qm = mean(net)
let slope = mean((skew - sm)*(net - qm))/mean((skew - sm)*(skew - sm))
if slope < 0.3*(iup + idn)/2
  echo "net charge does not rise with fb's delay"
  quit 1
end
let k = 0
while k < 3
  let sp = 1e12*skew[k]
  let nf = 1e15*net[k]
  let uf = 1e15*upq[k]
  let df = 1e15*downq[k]
  let wf = 1e15*switchq[k]
  let kf = 1e15*kickq[k]
  echo "skew $&sp ps: net $&nf fC = up $&uf - down $&df + switches $&wf + kickback $&kf"
  let k = k + 1
end
let charge_zero_fc = 1e15*(qm - slope*sm)
let offset_ps = 1e12*(sm - qm/slope)
let detector_gain = slope/((iup + idn)/2)
echo "charge_zero_fc = $&charge_zero_fc"
echo "offset_ps = $&offset_ps"
echo "detector_gain = $&detector_gain"
let up_fc = 1e15*upq[1]
let down_fc = 1e15*downq[1]
let switch_fc = 1e15*switchq[1]
let kick_fc = 1e15*kickq[1]
let skew_ps = 1e12*skew[1]
echo "skew_ps = $&skew_ps"
echo "up_fc = $&up_fc"
echo "down_fc = $&down_fc"
echo "switch_fc = $&switch_fc"
echo "kick_fc = $&kick_fc"
.endc
.end
