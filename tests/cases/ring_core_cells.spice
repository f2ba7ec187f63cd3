* two cells, the ring core with inner nodes a and b
.subckt other vdd vss a
xa a vss vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends other
.subckt ring_core vdd vss enable pbias nbias band2 band1 band0 out
xs1_p a out s1p vdd sg13_lv_pmos w=18u l=0.13u ng=9
xs2_p b a s2p vdd sg13_lv_pmos w=18u l=0.13u ng=9
xs3_p out b s3p vdd sg13_lv_pmos w=18u l=0.13u ng=9
.ends ring_core
