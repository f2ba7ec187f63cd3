* Gyrex bias currents
.subckt bias vdd vss enable ipump iring iamp icomp

* enable inverter
xdisable_p disable enable vdd vdd sg13_lv_pmos w=1u l=0.13u
xdisable_n disable enable vss vss sg13_lv_nmos w=0.5u l=0.13u

* beta multiplier, 5 uA
xm1 core_n core_n vss vss sg13_lv_nmos w=20u l=1u ng=4 $ 0.25 uA per square, weak inversion
xm2 core_p core_n core_source vss sg13_lv_nmos w=160u l=1u ng=32 $ K = 8
xrs core_source vss vss rppd w=1u l=59u $ n Vt ln8 / 5 uA
xm3 core_n core_p vdd vdd sg13_lv_pmos w=8u l=2u $ PMOS unit, 5 uA
xm4 core_p core_p vdd vdd sg13_lv_pmos w=8u l=2u

* start-up
* The sense device must sink far more than the weak pull-up, even with core_n in weak inversion at ff and 125 C.
xstart_up start disable vdd vdd sg13_lv_pmos w=0.15u l=20u $ about 0.1 uA
xstart_sense start core_n vss vss sg13_lv_nmos w=4u l=1u
xstart_clear start disable vss vss sg13_lv_nmos w=0.5u l=0.13u
xstart_kick core_p start vss vss sg13_lv_nmos w=0.3u l=1u $ weak, limits the overshoot at enable

* core line, 5 uA in two NMOS fingers
xcore_copy core_ref core_p vdd vdd sg13_lv_pmos w=8u l=2u
xcore_cascode core_ref core_cascode core_mid vss sg13_lv_nmos w=2u l=2u ng=2
xcore_bottom core_mid core_ref vss vss sg13_lv_nmos w=1u l=4u ng=2 $ NMOS finger 0.5u/4u, 2.5 uA, Vgs near 0.55 V

* core cascode bias
* Each line biases its own cascodes with a replica finger at the line's density over a rppd drop, so the reference and
* output bottom fingers sit at the same Vds. One shared cascode bias let the reference cascodes fall into triode at 125 C.
* The core drop is PTAT, 0.22 V at 25 C, low enough to keep the core outputs within 2% down to a 0.55 V port at 125 C.
xcore_bias_copy core_cascode core_p vdd vdd sg13_lv_pmos w=4u l=2u
xcore_replica core_cascode core_cascode core_drop vss sg13_lv_nmos w=1u l=2u
xcore_drop core_drop vss vss rppd w=0.5u l=170u $ 65 kOhm

* pump reference, vdd/2 from the divider
xdivider_switch divider_top disable vdd vdd sg13_lv_pmos w=4u l=0.13u $ 0.2% of the divider
xdivider1 divider_top divider1 vss rppd w=0.5u l=96u
xdivider2 divider1 pump_ref vss rppd w=0.5u l=96u
xdivider3 pump_ref divider3 vss rppd w=0.5u l=96u
xdivider4 divider3 vss vss rppd w=0.5u l=96u

* pump amplifier
* The loads run at the pass device's current density, so pump_mirror and pump_gate sit together and the offset stays
* within 1 mV at 25 C (4 mV at 125 C, where the tail current has risen). NMOS inputs in weak inversion keep the tail
* saturated at 1.14 V.
xpump_tail pump_tail core_n vss vss sg13_lv_nmos w=10u l=1u ng=2 $ 2.5 uA
xpump_in_sense pump_mirror pump_sense pump_tail vss sg13_lv_nmos w=4u l=1u $ small, pump_sense is the second pole
xpump_in_ref pump_gate pump_ref pump_tail vss sg13_lv_nmos w=4u l=1u
xpump_load_a pump_mirror pump_mirror vdd vdd sg13_lv_pmos w=4u l=4u
xpump_load_b pump_gate pump_mirror vdd vdd sg13_lv_pmos w=4u l=4u

* pump compensation, 0.5 pF with a 10 kOhm zero, 75 degrees or more over the corners
xpump_zero pump_gate pump_comp vss rppd w=1u l=38u
xpump_comp vdd pump_comp cap_cmim w=18.5u l=18.5u

* pump current, 12.5 uA = vdd/2 over 48 kOhm rppd
xpump_pass pump_sense pump_gate vdd vdd sg13_lv_pmos w=10u l=1u ng=5
xpump_resistor pump_sense vss vss rppd w=1u l=186.5u $ 1 um wide like the loop filter R, so the ratio holds
xpump_copy pump_ref_line pump_gate vdd vdd sg13_lv_pmos w=10u l=1u ng=5
xpump_cascode pump_ref_line pump_cascode pump_mid vss sg13_lv_nmos w=5u l=2u ng=5
xpump_bottom pump_mid pump_ref_line vss vss sg13_lv_nmos w=2.5u l=4u ng=5

* pump cascode bias
xpump_bias_copy pump_cascode pump_gate vdd vdd sg13_lv_pmos w=2u l=1u
xpump_replica pump_cascode pump_cascode pump_drop vss sg13_lv_nmos w=1u l=2u
xpump_drop pump_drop vss vss rppd w=0.5u l=230u $ 0.3 V, fixed fraction of vdd

* ctat current, Vgs of ctat_diode over ctat_resistor
xctat_bias ctat_drive core_p vdd vdd sg13_lv_pmos w=8u l=2u
xctat_diode ctat_drive ctat_sense vss vss sg13_lv_nmos w=10u l=1u ng=2 $ weak inversion, about -0.5 mV/K
xctat_comp ctat_drive vss cap_cmim w=12u l=12u $ 0.2 pF, holds the loop near 50 MHz
xctat_follower ctat_mirror ctat_drive ctat_sense vss sg13_lv_nmos w=10u l=0.5u ng=2
xctat_resistor ctat_sense vss vss rppd w=1u l=77.8u $ sets the CTAT share, 12.4 uA at typical
xctat_load ctat_mirror ctat_mirror vdd vdd sg13_lv_pmos w=20u l=2u ng=5
xctat_copy ctat_ref ctat_mirror vdd vdd sg13_lv_pmos w=20u l=2u ng=5
xctat_cascode ctat_ref ctat_cascode ctat_mid vss sg13_lv_nmos w=5u l=2u ng=5
xctat_bottom ctat_mid ctat_ref vss vss sg13_lv_nmos w=2.5u l=4u ng=5

* ctat cascode bias
xctat_bias_copy ctat_cascode ctat_mirror vdd vdd sg13_lv_pmos w=4u l=2u
xctat_replica ctat_cascode ctat_cascode ctat_drop vss sg13_lv_nmos w=1u l=2u
xctat_drop ctat_drop vss vss rppd w=0.5u l=230u $ 0.3 V at 25 C, falls when hot with the line Vgs

* outputs
xamp_cascode iamp core_cascode amp_mid vss sg13_lv_nmos w=2u l=2u ng=2
xamp_bottom amp_mid core_ref vss vss sg13_lv_nmos w=1u l=4u ng=2 $ 2 core fingers
xcomp_cascode icomp core_cascode comp_mid vss sg13_lv_nmos w=4u l=2u ng=4
xcomp_bottom comp_mid core_ref vss vss sg13_lv_nmos w=2u l=4u ng=4 $ 4 core fingers
xpump_out_cascode ipump pump_cascode pump_out_mid vss sg13_lv_nmos w=10u l=2u ng=10
xpump_out_bottom pump_out_mid pump_ref_line vss vss sg13_lv_nmos w=5u l=4u ng=10 $ twice the pump line

* ring current, PTAT fingers from the core line plus CTAT fingers from the ctat line
* The finger counts set the temperature coefficient. At typical one more PTAT finger adds about 2.5 uA and 155 ppm/K, one
* more CTAT finger about 2.5 uA and -105 ppm/K. Between steps, ctat_resistor 1% shorter adds 0.3 uA and -14 ppm/K.
xring_ptat_cascode iring core_cascode ring_ptat_mid vss sg13_lv_nmos w=8u l=2u ng=8
xring_ptat_bottom ring_ptat_mid core_ref vss vss sg13_lv_nmos w=4u l=4u ng=8 $ 8 PTAT fingers
xring_ctat_cascode iring ctat_cascode ring_ctat_mid vss sg13_lv_nmos w=12u l=2u ng=12
xring_ctat_bottom ring_ctat_mid ctat_ref vss vss sg13_lv_nmos w=6u l=4u ng=12 $ 12 CTAT fingers

* disable clamps
xclamp_core_p core_p enable vdd vdd sg13_lv_pmos w=1u l=0.13u
xclamp_pump_gate pump_gate enable vdd vdd sg13_lv_pmos w=1u l=0.13u
xclamp_ctat_mirror ctat_mirror enable vdd vdd sg13_lv_pmos w=1u l=0.13u
xclamp_core_n core_n disable vss vss sg13_lv_nmos w=1u l=0.13u
xclamp_ctat_drive ctat_drive disable vss vss sg13_lv_nmos w=1u l=0.13u
xclamp_core_cascode core_cascode disable vss vss sg13_lv_nmos w=1u l=0.13u
xclamp_pump_cascode pump_cascode disable vss vss sg13_lv_nmos w=1u l=0.13u
xclamp_ctat_cascode ctat_cascode disable vss vss sg13_lv_nmos w=1u l=0.13u
xclamp_core_ref core_ref disable vss vss sg13_lv_nmos w=1u l=0.13u
xclamp_pump_ref pump_ref_line disable vss vss sg13_lv_nmos w=1u l=0.13u
xclamp_ctat_ref ctat_ref disable vss vss sg13_lv_nmos w=1u l=0.13u
.ends bias
