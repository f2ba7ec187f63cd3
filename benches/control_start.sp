Gyrex ring bias start-up: pbias and nbias from enable

* supply
vsupply vdd 0 {vdd}

* enable through two inverters, rising at 0.5 us
vstep step 0 pwl(0 0 0.5u 0 0.50005u {vdd})
xdriver1_p enable_b step vdd vdd sg13_lv_pmos w=1u l=0.13u
xdriver1_n enable_b step 0 0 sg13_lv_nmos w=0.5u l=0.13u
xdriver2_p enable enable_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xdriver2_n enable enable_b 0 0 sg13_lv_nmos w=1u l=0.13u

* bias and control
xbias vdd 0 enable ipump iring iamp icomp bias
xcontrol vdd 0 enable iring vctrl pbias nbias ring_control
xpump_input ipump ipump vdd vdd sg13_lv_pmos w=80u l=4u ng=8
xamp_input iamp iamp vdd vdd sg13_lv_pmos w=4u l=2u
xcomp_input icomp icomp vdd vdd sg13_lv_pmos w=8u l=2u

* control voltage at mid supply through the filter's R
vtune tune_source 0 {0.5*vdd}
xfilter_r tune_source vctrl 0 rppd w=1u l=53.6u b=0
xfilter_c vctrl 0 cap_cmim w=28.23u l=28.23u

* the ring's three starving pairs, drains held
xload_p1 load_p pbias vdd vdd sg13_lv_pmos w=25u l=0.26u ng=10
xload_n1 load_n nbias 0 0 sg13_lv_nmos w=10.8u l=0.26u ng=4
xload_p2 load_p pbias vdd vdd sg13_lv_pmos w=25u l=0.26u ng=10
xload_n2 load_n nbias 0 0 sg13_lv_nmos w=10.8u l=0.26u ng=4
xload_p3 load_p pbias vdd vdd sg13_lv_pmos w=25u l=0.26u ng=10
xload_n3 load_n nbias 0 0 sg13_lv_nmos w=10.8u l=0.26u ng=4
vload_p load_p 0 {0.5*vdd}
vload_n load_n 0 {0.5*vdd}

* estimated wire loads of the top level
xw_vctrl vctrl 0 cparasitic c=20f
xw_pbias pbias 0 cparasitic c=10f
xw_nbias nbias 0 cparasitic c=10f
xw_iring iring 0 cparasitic c=20f

.option method=trap xmu=0.49
.control
tran 2n 12.5u 0 2n

* settling from enable, against the level 12 us later
* A step of 1 mV on nbias moves the ring by about 0.26%, and on pbias by about 0.16%.
let pbias_final = -1
let nbias_final = -1
meas tran pbias_final avg v(pbias) from=12.0u to=12.5u
meas tran nbias_final avg v(nbias) from=12.0u to=12.5u
if pbias_final < 0.1 | nbias_final < 0.1
  echo "error: the ring bias did not start"
  quit 1
end
let error_mv = 1e3*max(abs(v(pbias) - pbias_final), abs(v(nbias) - nbias_final))
let settle_2mv_time = -1
let settle_05mv_time = -1
meas tran settle_2mv_time when error_mv=2 fall=last
meas tran settle_05mv_time when error_mv=0.5 fall=last
if settle_2mv_time < 0 | settle_05mv_time < 0
  echo "error: the ring bias did not settle"
  quit 1
end
let start_2mv_us = (settle_2mv_time - 0.5e-6)*1e6
let start_05mv_us = (settle_05mv_time - 0.5e-6)*1e6
let half_supply = v(vdd)[0]/2
let pulse_end_time = -1
meas tran pulse_end_time when v(xcontrol.start)=$&half_supply fall=1
if pulse_end_time < 0
  echo "error: the start pulse did not end"
  quit 1
end
let start_pulse_us = (pulse_end_time - 0.5e-6)*1e6
let error_1us = -1
meas tran error_1us find error_mv at=1.5u
let error_at_1us_mv = error_1us
echo "start_pulse_us = $&start_pulse_us"
echo "start_2mv_us = $&start_2mv_us"
echo "start_05mv_us = $&start_05mv_us"
echo "error_at_1us_mv = $&error_at_1us_mv"
echo "pbias_v = $&pbias_final"
echo "nbias_v = $&nbias_final"
.endc

.end
