* Small top level for the netlist-part tests
.subckt gyrex_analog vdd vss enable ref fb
+ vctrl out
xbias vdd vss enable ibias bias
xpump vdd vss ibias ref fb vctrl charge_pump
xring vdd vss enable vctrl out ring_core $ estimated
xw_ref ref vss cparasitic c=10f
xw_vctrl vctrl vss cparasitic c=20f
xw_out out vss cparasitic c=5f
.ends gyrex_analog
