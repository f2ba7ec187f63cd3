* wire loads on the reference side
.subckt gyrex_analog vdd vss ref fb up dn
xw_ref ref vss cparasitic c=10f
xw_fb fb vss cparasitic c=10f
xw_prescaled prescaled vss cparasitic c=5f
xw_up up vss cparasitic c=4f
xw_dn dn vss cparasitic c=4f
xw_vctrl vctrl vss cparasitic c=20f
.ends gyrex_analog
