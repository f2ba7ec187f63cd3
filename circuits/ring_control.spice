* Gyrex ring V-to-I and starving bias

.subckt ring_control vdd vss enable iring vctrl pbias nbias

* enable inverse
xenable_n enable_n enable vss vss sg13_lv_nmos w=0.5u l=0.13u
xenable_p enable_n enable vdd vdd sg13_lv_pmos w=1u l=0.13u

* fixed part, iring 1:10
* Both legs switch at the source, so the mirror stays matched and no leg draws current when disabled. The fixed and
* tail legs take iring through a 28 kHz low-pass, which keeps the bias's noise out of the ring at 1 MHz.
xiring_on iring_source enable_n vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
xiring iring iring iring_source vdd sg13_lv_pmos w=20u l=1u ng=10 $ low Vsg for the bias cascode's headroom
xiring_filter iring iring_filtered vss rppd w=0.5u l=1916u b=0 $ 1 MOhm
xiring_hold vdd iring_filtered cap_cmim w=62u l=62u $ 5.6 pF, to vdd like the gates' sources
xiring_start_n iring start iring_filtered vss sg13_lv_nmos w=1u l=0.13u
xiring_start_p iring start_n iring_filtered vdd sg13_lv_pmos w=2u l=0.13u
xfixed_on fixed_source enable_n vdd vdd sg13_lv_pmos w=100u l=0.13u ng=40
xfixed nbias iring_filtered fixed_source vdd sg13_lv_pmos w=200u l=1u ng=100 $ 10 units, the sum runs at 10 times iring

* tail current, iring 1:1
xtail_on tail_source enable_n vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
xtail tail_bias iring_filtered tail_source vdd sg13_lv_pmos w=20u l=1u ng=10
xtail_diode tail_bias tail_bias vss vss sg13_lv_nmos w=16u l=2u ng=8 $ near weak inversion, sinks saturate at 0.15 V
xtail_filter tail_bias tail_filtered vss rppd w=0.5u l=1916u b=0
xtail_hold tail_filtered vss cap_cmim w=62u l=62u
xtail_start tail_bias start tail_filtered vss sg13_lv_nmos w=1u l=0.13u

* start pulse
* The low-pass filters have a 5.6 us time constant, so switches across their resistors stay closed until a 0.3 uA
* copy of iring has charged 0.47 pF past the inverter's threshold, about 0.8 us after iring appears.
xstart_charge start_delay iring iring_source vdd sg13_lv_pmos w=0.5u l=4u $ 1/160 of iring
xstart_delay start_delay vss cap_cmim w=18u l=18u
xstart_clear start_delay enable_n vss vss sg13_lv_nmos w=1u l=0.13u
xstart_inverter_n start start_delay vss vss sg13_lv_nmos w=0.5u l=0.13u
xstart_inverter_p start start_delay vdd vdd sg13_lv_pmos w=1u l=0.13u
xstart_n_n start_n start vss vss sg13_lv_nmos w=0.5u l=0.13u
xstart_n_p start_n start vdd vdd sg13_lv_pmos w=1u l=0.13u

* mid reference, vdd/2
xreference_on reference_top enable_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xreference_upper reference_top reference vss rppd w=0.5u l=29u b=0 $ 15 kOhm, low thermal noise at the pair's input
xreference_lower reference vss vss rppd w=0.5u l=29u b=0
xreference_filter reference vss cap_cmim w=18u l=18u

* tuning part, degenerated pair
* At vctrl = vdd/2 the pair splits the tail evenly whatever Vgs does, so the ring's drift at mid vctrl follows iring
* alone. A single degenerated NMOS moved 800 ppm/K with its Vgs.
xtune ptune vctrl tune_source vss sg13_lv_nmos w=128u l=0.5u ng=32 $ wide, stays saturated up to 0.8 vdd
xtune_reference vdd reference reference_source vss sg13_lv_nmos w=128u l=0.5u ng=32
xdegenerate tune_source reference_source vss rppd w=4u l=21.5u b=0 $ sets g, about 0.87 per volt at typical
xtune_sink tune_source tail_filtered vss vss sg13_lv_nmos w=64u l=2u ng=32 $ 4 tail units, the tail's noise filtered
xreference_sink reference_source tail_filtered vss vss sg13_lv_nmos w=64u l=2u ng=32
xtune_diode ptune ptune vdd vdd sg13_lv_pmos w=512u l=0.52u ng=64 $ low Vsg for xtune's headroom, 2x min L for flicker
xtune_mirror nbias ptune vdd vdd sg13_lv_pmos w=1280u l=0.52u ng=160 $ 10:4, the tuning part at the fixed part's scale

* sum into the nbias diode, mirror to pbias
* Ten units at the starving devices' density keep the ring's mirror ratios and put a tenth of one unit's flicker
* power on nbias and pbias.
xnbias_diode nbias nbias vss vss sg13_lv_nmos w=20u l=0.26u ng=10 $ L of the starving devices
xnbias_mirror pbias nbias vss vss sg13_lv_nmos w=20u l=0.26u ng=10
xpbias_diode pbias pbias vdd vdd sg13_lv_pmos w=40u l=0.26u ng=20

* off state
xpbias_off pbias enable vdd vdd sg13_lv_pmos w=1u l=0.13u
xnbias_off nbias enable_n vss vss sg13_lv_nmos w=1u l=0.13u
xtail_off tail_bias enable_n vss vss sg13_lv_nmos w=1u l=0.13u
xptune_off ptune enable vdd vdd sg13_lv_pmos w=1u l=0.13u $ else the wide mirror leaks 1 uA into nbias at 125 C

.ends ring_control
