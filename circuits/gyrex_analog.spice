* Gyrex analog top level
.subckt gyrex_analog vdd vss enable ref preset divider_reset band2 band1 band0 m3 m2 m1 m0
+ select_vco select_ref clk_out fb vctrl vcap outer_high inner_high inner_low outer_low

* bias
xbias vdd vss enable ipump iring iamp icomp bias

* phase detector and pump
xpfd vdd vss ref fb up upb dn dnb pfd
xpump vdd vss ipump iamp up upb dn dnb preset vmid vctrl charge_pump
xfilter vctrl vss vcap loop_filter

* oscillator
xcontrol vdd vss enable iring vctrl pbias nbias ring_control
xring vdd vss enable pbias nbias band2 band1 band0 ring_out ring_core

* output path; the prescaler takes tap ahead of the mux, so the loop stays closed in bypass
xbuffer vdd vss ring_out tap drive clk_out clock_buffer
xmux vdd vss tap ref select_vco select_ref drive clock_mux

* feedback divider
xprescaler vdd vss tap prescaled prescaler
xdivider vdd vss prescaled divider_reset m3 m2 m1 m0 fb divider

* control voltage monitor
xwindow vdd vss enable icomp ref vcap vmid outer_high inner_high inner_low outer_low window_comparator

* estimated wire loads
* Each is about 0.2 fF/um of Metal2 over the distances of the floorplan sketch.
xw_ref ref vss cparasitic c=15f
xw_fb fb vss cparasitic c=10f
xw_up up vss cparasitic c=4f
xw_upb upb vss cparasitic c=4f
xw_dn dn vss cparasitic c=4f
xw_dnb dnb vss cparasitic c=4f
xw_vctrl vctrl vss cparasitic c=20f
xw_vcap vcap vss cparasitic c=20f
xw_vmid vmid vss cparasitic c=20f
xw_pbias pbias vss cparasitic c=10f
xw_nbias nbias vss cparasitic c=10f
xw_ring ring_out vss cparasitic c=5f
xw_tap tap vss cparasitic c=15f
xw_drive drive vss cparasitic c=5f
xw_select_vco select_vco vss cparasitic c=10f
xw_select_ref select_ref vss cparasitic c=10f
xw_prescaled prescaled vss cparasitic c=5f
xw_ipump ipump vss cparasitic c=20f
xw_iring iring vss cparasitic c=20f
xw_iamp iamp vss cparasitic c=20f
xw_icomp icomp vss cparasitic c=20f
.ends gyrex_analog
