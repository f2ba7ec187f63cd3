* a ring stage as an extraction writes it, finger by finger
.subckt stage vdd vss pbias in out
X0 sp pbias vdd vdd sg13_lv_pmos ad=0.5p pd=3u as=0.6p ps=4u w=2.5u l=0.26u pre_layout=0
X1 vdd pbias sp vdd sg13_lv_pmos ad=0.6p pd=4u as=0.5p ps=3u w=2.5u l=0.26u pre_layout=0
X2 out in sp vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 sp in out vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 out in vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X5 out in vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.26u pre_layout=0
X6 out pbias vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X8 out in sp vdd sg13_lv_pmos ad=0.9p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X7 out c0 cap_cmim l=2.85u w=2.85u
Cw0 out in 1.5e-15
.ends stage
