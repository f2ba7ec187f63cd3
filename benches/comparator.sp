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

* vcap ramps 32 mV across each threshold at 2 mV a cycle, up through all four and then down, with three cycles
* of hold after each 20 ns slew; the corners sit on rising clock edges, and benches/comparator.py reads the same
* schedule. 24 pF holds vcap and vkick reads the comparator's current.
vramp ramp 0 pwl(0n {0.2*vdd-0.016} 285n {0.2*vdd-0.016} 605n {0.2*vdd+0.016} 625n {0.35*vdd-0.016}
+ 685n {0.35*vdd-0.016} 1005n {0.35*vdd+0.016} 1025n {0.65*vdd-0.016} 1085n {0.65*vdd-0.016}
+ 1405n {0.65*vdd+0.016} 1425n {0.8*vdd-0.016} 1485n {0.8*vdd-0.016} 1805n {0.8*vdd+0.016}
+ 1825n {0.8*vdd+0.016} 1885n {0.8*vdd+0.016} 2205n {0.8*vdd-0.016} 2225n {0.65*vdd+0.016}
+ 2285n {0.65*vdd+0.016} 2605n {0.65*vdd-0.016} 2625n {0.35*vdd+0.016} 2685n {0.35*vdd+0.016}
+ 3005n {0.35*vdd-0.016} 3025n {0.2*vdd+0.016} 3085n {0.2*vdd+0.016} 3405n {0.2*vdd-0.016})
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

.tran 0.1n 3440n 0 1n
.control
set wr_singlescale
set wr_vecnames
run

* thresholds, flag levels and kickback in benches/comparator.py
wrdata comparator.dat v(vcap) v(clk) v(outer_high) v(inner_high) v(inner_low) v(outer_low) i(vkick)

let vmid_found = -1
let icomparator = 1
meas tran vmid_found avg v(vmid) from=100n to=280n
meas tran icomparator avg i(vcomparator) from=100n to=280n
if vmid_found < 0 | icomparator >= 0
  echo "comparator: vmid or supply measure failed"
  quit 1
end
let supply = v(vdd)[0]
let vmid_err_mv = 1000*(vmid_found - supply/2)
let power_uw = -icomparator*supply*1e6
echo "vmid_err_mv = $&vmid_err_mv"
echo "power_uw = $&power_uw"
.endc
.end
