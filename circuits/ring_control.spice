* Gyrex ring V-to-I and starving bias

.subckt ring_control vdd vss enable iring vctrl pbias nbias

* enable inverse
xenable_n enable_n enable vss vss sg13_lv_nmos w=0.5u l=0.13u
xenable_p enable_n enable vdd vdd sg13_lv_pmos w=1u l=0.13u

* fixed part, iring 1:1
* Both legs switch at the source, so the mirror stays matched and no leg draws current when disabled.
xiring_on iring_source enable_n vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
xiring iring iring iring_source vdd sg13_lv_pmos w=20u l=1u ng=10 $ low Vsg for the bias cascode's headroom
xfixed_on fixed_source enable_n vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
xfixed nbias iring fixed_source vdd sg13_lv_pmos w=20u l=1u ng=10

* tail current, iring 1:1
xtail_on tail_source enable_n vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
xtail tail_bias iring tail_source vdd sg13_lv_pmos w=20u l=1u ng=10
xtail_diode tail_bias tail_bias vss vss sg13_lv_nmos w=8u l=1u ng=4 $ near weak inversion, sinks saturate at 0.15 V

* mid reference, vdd/2
xreference_on reference_top enable_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xreference_upper reference_top reference vss rppd w=0.5u l=115u b=0 $ 60 kOhm
xreference_lower reference vss vss rppd w=0.5u l=115u b=0
xreference_filter reference vss cap_cmim w=18u l=18u

* tuning part, degenerated pair
* At vctrl = vdd/2 the pair splits the tail evenly whatever Vgs does, so the ring's drift at mid vctrl follows iring
* alone. A single degenerated NMOS moved 800 ppm/K with its Vgs.
xtune ptune vctrl tune_source vss sg13_lv_nmos w=32u l=0.5u ng=8 $ wide, stays saturated up to 0.8 vdd
xtune_reference vdd reference reference_source vss sg13_lv_nmos w=32u l=0.5u ng=8
xdegenerate tune_source reference_source vss rppd w=1u l=23u b=0 $ sets g
xtune_sink tune_source tail_bias vss vss sg13_lv_nmos w=8u l=1u ng=4
xreference_sink reference_source tail_bias vss vss sg13_lv_nmos w=8u l=1u ng=4
xtune_diode ptune ptune vdd vdd sg13_lv_pmos w=64u l=0.26u ng=16 $ low Vsg, headroom for xtune up to 0.8 vdd at slow
xtune_mirror nbias ptune vdd vdd sg13_lv_pmos w=64u l=0.26u ng=16

* sum into the nbias diode, mirror to pbias
xnbias_diode nbias nbias vss vss sg13_lv_nmos w=2u l=0.26u $ L of the starving devices
xnbias_mirror pbias nbias vss vss sg13_lv_nmos w=2u l=0.26u
xpbias_diode pbias pbias vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2

* off state
xpbias_off pbias enable vdd vdd sg13_lv_pmos w=1u l=0.13u
xnbias_off nbias enable_n vss vss sg13_lv_nmos w=1u l=0.13u
xtail_off tail_bias enable_n vss vss sg13_lv_nmos w=1u l=0.13u

.ends ring_control
