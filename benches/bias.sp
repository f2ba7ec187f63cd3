Gyrex bias: start-up, output currents, disabled leakage, pump current times rppd, ring current drift

* supply
vsupply vdd 0 {vdd}

* enable through two inverters, rising at 0.5 us and falling at 4.5 us
* vhold stays at 0 in the transient and lifts the driver input for the drift operating points
vstep step hold pwl(0 0 0.5u 0 0.50005u {vdd} 4.5u {vdd} 4.50005u 0)
vhold hold 0 0
xdriver1_p enable_b step vdd vdd sg13_lv_pmos w=1u l=0.13u
xdriver1_n enable_b step 0 0 sg13_lv_nmos w=0.5u l=0.13u
xdriver2_p enable enable_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xdriver2_n enable enable_b 0 0 sg13_lv_nmos w=1u l=0.13u

xdut vdd 0 enable ipump iring iamp icomp bias

* consumer stand-ins, diode PMOS at about 1.25 uA per square, port near vdd - 0.55 V
vsense_pump vdd pump_load 0
xload_pump ipump ipump pump_load pump_load sg13_lv_pmos w=20u l=1u ng=4
vsense_ring vdd ring_load 0
xload_ring iring iring ring_load ring_load sg13_lv_pmos w=40u l=1u ng=8
vsense_amp vdd amp_load 0
xload_amp iamp iamp amp_load amp_load sg13_lv_pmos w=4u l=1u
vsense_comp vdd comp_load 0
xload_comp icomp icomp comp_load comp_load sg13_lv_pmos w=8u l=1u ng=2

* loop filter resistor replica, 14.3 kOhm at typical, read with a forced 10 uA
iforce 0 rfilter dc 10u
xfilter rfilter 0 0 rppd w=1u l=55.44u

* xmu below 0.5 damps the trapezoidal ringing left on the large gates after each enable edge
.option method=trap xmu=0.49
.control
set failed = 0
tran 1n 5.5u 0 5n

* final values
let ipump_final = -1
let iring_final = -1
let iamp_final = -1
let icomp_final = -1
meas tran ipump_final avg i(vsense_pump) from=4.0u to=4.4u
meas tran iring_final avg i(vsense_ring) from=4.0u to=4.4u
meas tran iamp_final avg i(vsense_amp) from=4.0u to=4.4u
meas tran icomp_final avg i(vsense_comp) from=4.0u to=4.4u
if ipump_final < 1e-7 | iring_final < 1e-7 | iamp_final < 1e-7 | icomp_final < 1e-7
  echo "error: an output did not start"
  set failed = 1
end

* settling to 2% after enable
let pump_error = abs(i(vsense_pump)/ipump_final - 1)
let ring_error = abs(i(vsense_ring)/iring_final - 1)
let amp_error = abs(i(vsense_amp)/iamp_final - 1)
let comp_error = abs(i(vsense_comp)/icomp_final - 1)
let worst_error = max(max(pump_error, ring_error), max(amp_error, comp_error))
let settled = -1
meas tran settled when worst_error=0.02 cross=last from=0.5u to=4.4u
if settled < 0.5u
  echo "error: settling measure failed"
  set failed = 1
end
let start_us = (settled - 0.5u)*1e6

* disabled current, before enable and late after disable
let off_before = -1
let off_after = -1
let worst_off = max(max(abs(i(vsense_pump)), abs(i(vsense_ring))), max(abs(i(vsense_amp)), abs(i(vsense_comp))))
meas tran off_before max worst_off from=0.3u to=0.5u
meas tran off_after avg worst_off from=5.3u to=5.5u
if off_before < 0 | off_after < 0
  echo "error: disabled current measure failed"
  set failed = 1
end
let off_na = max(off_before, off_after)*1e9

* pump current times the filter resistor
let rfilter_v = -1
let supply_v = -1
let port_lowest = -1
meas tran rfilter_v avg v(rfilter) from=4.0u to=4.4u
meas tran supply_v avg v(vdd) from=4.0u to=4.4u
let port_low = min(min(v(ipump), v(iring)), min(v(iamp), v(icomp)))
meas tran port_lowest min port_low from=4.0u to=4.4u
if rfilter_v < 0 | supply_v < 0 | port_lowest < 0
  echo "error: resistor, supply or port measure failed"
  set failed = 1
end
let rfilter_kohm = rfilter_v/10u/1000
let icp_r_v = ipump_final*rfilter_v/10u
let icp_r_norm_v = icp_r_v*1.2/supply_v

let ipump_ua = ipump_final*1e6
let iring_ua = iring_final*1e6
let iamp_ua = iamp_final*1e6
let icomp_ua = icomp_final*1e6
set start_us = "$&start_us"
set ipump_ua = "$&ipump_ua"
set iring_ua = "$&iring_ua"
set iamp_ua = "$&iamp_ua"
set icomp_ua = "$&icomp_ua"
set off_na = "$&off_na"
set icp_r_v = "$&icp_r_v"
set icp_r_norm_v = "$&icp_r_norm_v"
set rfilter_kohm = "$&rfilter_kohm"
set port_min_v = "$&port_lowest"

* ring current drift, enabled operating points at -40, 25 and 125 C
alter vhold dc = $&supply_v
option temp=-40
op
set iring_cold = "$&i(vsense_ring)"
option temp=25
op
set iring_room = "$&i(vsense_ring)"
option temp=125
op
set iring_hot = "$&i(vsense_ring)"
let iring_tc_ppm = ($iring_hot - $iring_cold)/($iring_room*165)*1e6
if $iring_cold < 1e-7 | $iring_room < 1e-7 | $iring_hot < 1e-7
  echo "error: ring current drift points did not start"
  set failed = 1
end

if $failed = 1
  quit 1
end
echo "start_us = $start_us"
echo "ipump_ua = $ipump_ua"
echo "iring_ua = $iring_ua"
echo "iamp_ua = $iamp_ua"
echo "icomp_ua = $icomp_ua"
echo "off_na = $off_na"
echo "icp_r_v = $icp_r_v"
echo "icp_r_norm_v = $icp_r_norm_v"
echo "rfilter_kohm = $rfilter_kohm"
echo "port_min_v = $port_min_v"
echo "iring_tc_ppm = $&iring_tc_ppm"
.endc
.end
