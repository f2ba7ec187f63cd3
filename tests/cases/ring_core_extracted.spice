* ring core as an extraction names it, devices by number
.subckt ring_core vdd vss enable pbias nbias band2 band1 band0 out
X0 s2p pbias vdd vdd sg13_lv_pmos w=2.5u l=0.26u
X4 s1n nbias vss vss sg13_lv_nmos w=2.7u l=0.26u
X5 out b s3n vss sg13_lv_nmos w=1.8u l=0.13u
X19 b a s2p vdd sg13_lv_pmos w=2u l=0.13u
X12 dummy_a a vss vss sg13_lv_nmos w=1u l=0.13u
X2 c0_out band0 vss vss sg13_lv_nmos w=1u l=0.13u
X7 a c2_a cap_cmim l=2.85u w=2.85u
.ends ring_core
