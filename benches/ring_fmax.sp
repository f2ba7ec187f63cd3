Gyrex drawn ring core, top of the fastest band

* the blocks around the ring stay schematic, judged in the models configuration
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/ring_control.spice
.include $ROOT/circuits/clock_buffer.spice

* supplies, the ring's own as in the osc bench
vring vdd_ring 0 {vdd}
vsupply vdd 0 {vdd}
vground vss 0 0

* enables through a gate-like source impedance, the core's hold released 0.2 ns into the run
vbias_enable bias_enable_source 0 {vdd}
xbias_enable_r bias_enable_source bias_enable vss rppd w=1u l=3u b=0
vcontrol_enable control_enable_source 0 {vdd}
xcontrol_enable_r control_enable_source control_enable vss rppd w=1u l=3u b=0
vring_enable ring_enable_source 0 pulse(0 {vdd} 0.2n 30p 30p 1 2)
xring_enable_r ring_enable_source ring_enable vss rppd w=1u l=3u b=0

* bias, unused outputs into their consumers' diodes
xbias vdd vss bias_enable ipump iring iamp icomp bias
xpump_diode ipump ipump vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xamp_diode iamp iamp vdd vdd sg13_lv_pmos w=1u l=1u
xcomp_diode icomp icomp vdd vdd sg13_lv_pmos w=2u l=1u

* control voltage at the outer window's high edge, through the filter's R with its ripple capacitor
vtune tune_source 0 {0.8*vdd}
xfilter_r tune_source vctrl vss rppd w=1u l=53.6u b=0
xfilter_c vctrl vss cap_cmim w=28.23u l=28.23u

* code 0, every band bit low
vband band_source 0 0
xband0_r band_source band0 vss rppd w=1u l=3u b=0
xband1_r band_source band1 vss rppd w=1u l=3u b=0
xband2_r band_source band2 vss rppd w=1u l=3u b=0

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
setplot const
let supply = $supply
let half = supply/2
let guess = 1.6e9
let measured = 0
let tries = 0

* 50 steps a period of the guess; a ring slower than its guess is rerun with a longer window
while tries < 4
  let run_step = 0.9/(50*guess)
  let run_stop = 0.5e-9 + 6.5/guess
  tran $&run_step $&run_stop 0 $&run_step
  let start = -1
  let finish = -1
  meas tran start when v(ring_out)=$&half rise=2
  meas tran finish when v(ring_out)=$&half rise=6
  if start > 0 & finish > start
    let measured = 1
    let tries = 4
  else
    let guess = 0.5*guess
    let tries = tries + 1
  end
end

if measured = 0
  echo "error: the ring gave no four whole periods"
  quit 1
end
let fmax_mhz = 4/(finish - start)/1e6
echo "fmax_mhz = $&fmax_mhz"
.endc

.end
