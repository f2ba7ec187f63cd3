* Gyrex ring oscillator core

.subckt ring_core vdd vss enable pbias nbias band2 band1 band0 out

* enable inverse
xenable_n enable_n enable vss vss sg13_lv_nmos w=0.5u l=0.13u
xenable_p enable_n enable vdd vdd sg13_lv_pmos w=1u l=0.13u

* stage 1, out to a
xs1_ps s1p pbias vdd vdd sg13_lv_pmos w=25u l=0.26u ng=10 $ 2x min L for flicker; 6.25x the pbias diode keeps code 7 under 900 MHz at fast, so N = 16 calibrates
xs1_p a out s1p vdd sg13_lv_pmos w=18u l=0.13u ng=9 $ min L, at 2x min L the unstarved ring tops out near 1.8 GHz
xs1_n a out s1n vss sg13_lv_nmos w=9u l=0.13u ng=5 $ min L, at 2x min L the unstarved ring tops out near 1.8 GHz
xs1_ns s1n nbias vss vss sg13_lv_nmos w=10.8u l=0.26u ng=4 $ 2x min L for flicker, 5.4x the nbias diode, in step with xs1_ps

* stage 2, a to b
xs2_ps s2p pbias vdd vdd sg13_lv_pmos w=25u l=0.26u ng=10
xs2_p b a s2p vdd sg13_lv_pmos w=18u l=0.13u ng=9
xs2_n b a s2n vss sg13_lv_nmos w=9u l=0.13u ng=5
xs2_ns s2n nbias vss vss sg13_lv_nmos w=10.8u l=0.26u ng=4

* stage 3, b to out
xs3_ps s3p pbias vdd vdd sg13_lv_pmos w=25u l=0.26u ng=10
xs3_p out b s3p vdd sg13_lv_pmos w=18u l=0.13u ng=9
xs3_n out b s3n vss sg13_lv_nmos w=9u l=0.13u ng=5
xs3_ns s3n nbias vss vss sg13_lv_nmos w=10.8u l=0.26u ng=4

* band bank on out
xfixed_out out vss cap_cmim w=2.6u l=2.6u $ 10 fF fixed, so the band ratio follows the cmim corner more closely
xc0_out out c0_out cap_cmim w=2.85u l=2.85u $ unit, 12 fF, range 2 over the codes
xw0_out c0_out band0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ 12 ps with the unit, small drain in series when off
xc1a_out out c1_out cap_cmim w=2.85u l=2.85u
xc1b_out out c1_out cap_cmim w=2.85u l=2.85u
xw1_out c1_out band1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xc2a_out out c2_out cap_cmim w=2.85u l=2.85u
xc2b_out out c2_out cap_cmim w=2.85u l=2.85u
xc2c_out out c2_out cap_cmim w=2.85u l=2.85u
xc2d_out out c2_out cap_cmim w=2.85u l=2.85u
xw2_out c2_out band2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* band bank on a
xfixed_a a vss cap_cmim w=2.6u l=2.6u
xc0_a a c0_a cap_cmim w=2.85u l=2.85u
xw0_a c0_a band0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xc1a_a a c1_a cap_cmim w=2.85u l=2.85u
xc1b_a a c1_a cap_cmim w=2.85u l=2.85u
xw1_a c1_a band1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xc2a_a a c2_a cap_cmim w=2.85u l=2.85u
xc2b_a a c2_a cap_cmim w=2.85u l=2.85u
xc2c_a a c2_a cap_cmim w=2.85u l=2.85u
xc2d_a a c2_a cap_cmim w=2.85u l=2.85u
xw2_a c2_a band2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* band bank on b
xfixed_b b vss cap_cmim w=2.6u l=2.6u
xc0_b b c0_b cap_cmim w=2.85u l=2.85u
xw0_b c0_b band0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xc1a_b b c1_b cap_cmim w=2.85u l=2.85u
xc1b_b b c1_b cap_cmim w=2.85u l=2.85u
xw1_b c1_b band1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xc2a_b b c2_b cap_cmim w=2.85u l=2.85u
xc2b_b b c2_b cap_cmim w=2.85u l=2.85u
xc2c_b b c2_b cap_cmim w=2.85u l=2.85u
xc2d_b b c2_b cap_cmim w=2.85u l=2.85u
xw2_b c2_b band2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* dummy buffer inputs on a and b
xdummy_a_n dummy_a a vss vss sg13_lv_nmos w=1u l=0.13u $ clock_buffer first stage
xdummy_a_p dummy_a a vdd vdd sg13_lv_pmos w=2u l=0.13u
xdummy_b_n dummy_b b vss vss sg13_lv_nmos w=1u l=0.13u
xdummy_b_p dummy_b b vdd vdd sg13_lv_pmos w=2u l=0.13u

* hold every node when disabled
* Holding a and b at the levels that out = 0 gives keeps the dummy inputs off mid-rail, which would draw crowbar
* current with the starving devices off.
xhold_out out enable_n vss vss sg13_lv_nmos w=1u l=0.13u
xhold_a a enable vdd vdd sg13_lv_pmos w=1u l=0.13u
xhold_b b enable_n vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends ring_core
