* Programmable counter, ratio M = 8 to 10, output retimed on clk

.subckt divider vdd vss clk reset m3 m2 m1 m0 out

* Five TSPC flops form a twisted ring whose feedback tap sets M. Their outputs and input nodes are
* dynamic while clk is low, which holds because the clock runs whenever the divider is used, reset included.
* Each flop inverts, so ring0, ring2 and ring4 carry the ring state and ring1 and ring3 its complement.
* m3 and m2 are 1 and 0 for every allowed ratio and are not used.
* Near-minimum widths still count past 2 GHz at the slow corner, so the clock sees 8 um of gate.

* ratio select, static
xp_m1b m1b m1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn_m1b m1b m1 vss vss sg13_lv_nmos w=0.15u l=0.13u

* bit 0: M = 10 feeds back bit 4, M = 9 bits 3 and 4, M = 8 bit 3 (count)
* data0 = not(ring4 and (m1 or m0) or count and m1b)
xp_f1 f1 ring4 vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ up to four in series
xp_f2 f2 m1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xp_f3 f1 m0 f2 vdd sg13_lv_pmos w=0.8u l=0.13u
xp_f4 f4 count f1 vdd sg13_lv_pmos w=0.8u l=0.13u
xp_f5 f4 m1b f1 vdd sg13_lv_pmos w=0.8u l=0.13u
xp_f6 data0 clk f4 vdd sg13_lv_pmos w=0.8u l=0.13u
xn_f1 data0 ring4 f7 vss sg13_lv_nmos w=0.3u l=0.13u
xn_f2 f7 m1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xn_f3 f7 m0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xn_f4 data0 count f8 vss sg13_lv_nmos w=0.3u l=0.13u
xn_f5 f8 m1b vss vss sg13_lv_nmos w=0.3u l=0.13u
xflop0 vdd vss clk data0 ring0 divider_sample

* bit 1
xp_a1 a1 ring0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xp_a2 data1 clk a1 vdd sg13_lv_pmos w=0.5u l=0.13u
xn_a1 data1 ring0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xflop1 vdd vss clk data1 ring1 divider_sample

* bit 2, cleared under reset; the ring then holds bits 0 and 1 set and the rest clear
xp_b1 b1 ring1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp_b2 b2 reset b1 vdd sg13_lv_pmos w=0.6u l=0.13u
xp_b3 data2 clk b2 vdd sg13_lv_pmos w=0.6u l=0.13u
xn_b1 data2 ring1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xn_b2 data2 reset vss vss sg13_lv_nmos w=0.3u l=0.13u
xflop2 vdd vss clk data2 ring2 divider_sample

* bit 3, set from bit 2 only while bit 1 or bit 3 is set
* This clears a lone set bit, which is what keeps every other cycle of the ring alive, so the ring starts
* without reset. data2 serves as bit 1: it can only be late to rise while clk is high, after bit 3 has sampled.
xp_c1 c1 ring2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp_c2 c2 count vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp_c3 c1 data2 c2 vdd sg13_lv_pmos w=0.6u l=0.13u
xp_c4 data3 clk c1 vdd sg13_lv_pmos w=0.6u l=0.13u
xn_c1 data3 ring2 c3 vss sg13_lv_nmos w=0.3u l=0.13u
xn_c2 c3 count vss vss sg13_lv_nmos w=0.3u l=0.13u
xn_c3 c3 data2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xflop3 vdd vss clk data3 ring3 divider_sample

* bit 4
xp_d1 d1 ring3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xp_d2 data4 clk d1 vdd sg13_lv_pmos w=0.5u l=0.13u
xn_d1 data4 ring3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xflop4 vdd vss clk data4 ring4 divider_sample

* bit 3 as count; it rises on the clk edge where ring3 falls, one n-latch pull-down after clk
* Reset holds it low without a clock, since the flop outputs float until the first clk edge after power-up.
xp_o1 o1 reset vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xp_o2 count ring3 o1 vdd sg13_lv_pmos w=1.6u l=0.13u
xn_o1 count ring3 vss vss sg13_lv_nmos w=0.6u l=0.13u
xn_o2 count reset vss vss sg13_lv_nmos w=0.3u l=0.13u

* output buffer
* The phase detector answers a slow edge later than a sharp one, so fb must rise as fast as the reference.
* Straight from the NOR it rose in 130 ps (20 to 80%), was answered 50 ps late, and the loop locked fb that early.
xp_out1 countb count vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_out1 countb count vss vss sg13_lv_nmos w=0.5u l=0.13u
xp_out2 out countb vdd vdd sg13_lv_pmos w=4u l=0.13u $ as strong as the reference's driver
xn_out2 out countb vss vss sg13_lv_nmos w=2u l=0.13u

.ends divider

* TSPC flop behind its clocked input gate: precharged stage and output n-latch, q = data at the rising clk edge
.subckt divider_sample vdd vss clk data q
xp_p second clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn_e1 second data e1 vss sg13_lv_nmos w=0.3u l=0.13u
xn_e2 e1 clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xp_q q second vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xn_q1 q clk q1 vss sg13_lv_nmos w=0.4u l=0.13u $ the fall that launches count
xn_q2 q1 second vss vss sg13_lv_nmos w=0.4u l=0.13u
.ends divider_sample
