* Programmable counter, ratio M = 8 to 10, static, output retimed on clk

.subckt divider vdd vss clk reset m3 m2 m1 m0 out

* A four-bit down counter counts from M to 1 on static flops. The terminal flop decodes a count of 2, so it is set
* while the count is 1 and its edge loads M; reset sets it as well, which keeps the counter loaded. The retime flop
* follows the terminal flop one edge later, and out is low for that one clk period of each M, so out rises on the
* edge after every load, and first on the second clk edge after reset falls.

* clock phases
* clk sees only the first inverter, as the prescaler bench loads it, and the next two drive the flops' 10 um of
* pass and keeper gates on each phase with sharp edges. clk_b trails clock by one stage, which the shortest path
* between flops, a slave node and an inverter at least, outlasts.
xclock_in_n clk_in clk vss vss sg13_lv_nmos w=0.8u l=0.13u $ the only gate on clk
xclock_in_p clk_in clk vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ twice the NMOS
xclock_n clock clk_in vss vss sg13_lv_nmos w=1.6u l=0.13u $ 10 um of flop gates and the clk_b stage
xclock_p clock clk_in vdd vdd sg13_lv_pmos w=3.2u l=0.13u $ twice the NMOS
xclock_b_n clk_b clock vss vss sg13_lv_nmos w=1.6u l=0.13u $ 10 um of flop gates
xclock_b_p clk_b clock vdd vdd sg13_lv_pmos w=3.2u l=0.13u $ twice the NMOS

* count down, each bit one gate from the flops
* borrow2 and borrow3 are flops whose slave nodes are set while count1 to count0, and count2 to count0, are
* clear. They are decoded a clk period early like the terminal count, so every count path is one gate and a pass
* gate long. The gates read each flop's slave node for its complement, which settles before q does. Bit 0's
* complement goes through the load select's pass gates, so it comes from an inverter instead.
xcount0_b_n count0_b count0 vss vss sg13_lv_nmos w=0.4u l=0.13u $ drives bit 0's pass gate
xcount0_b_p count0_b count0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ twice the NMOS

* bit 1, count1 xnor count0
xdown1_na down1 count1 down1_set vss sg13_lv_nmos w=0.4u l=0.13u $ two in series
xdown1_nb down1_set count0_slave vss vss sg13_lv_nmos w=0.4u l=0.13u $ as xdown1_na
xdown1_nc down1 count1_slave down1_clear vss sg13_lv_nmos w=0.4u l=0.13u $ as xdown1_na
xdown1_nd down1_clear count0 vss vss sg13_lv_nmos w=0.4u l=0.13u $ as xdown1_na
xdown1_pa down1_top count1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ two in series, twice the NMOS
xdown1_pb down1_top count0_slave vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ as xdown1_pa
xdown1_pc down1 count1_slave down1_top vdd sg13_lv_pmos w=0.8u l=0.13u $ as xdown1_pa
xdown1_pd down1 count0 down1_top vdd sg13_lv_pmos w=0.8u l=0.13u $ as xdown1_pa

* bit 2, count2 xor borrow2
xdown2_na down2 count2 down2_set vss sg13_lv_nmos w=0.4u l=0.13u $ two in series
xdown2_nb down2_set borrow2 vss vss sg13_lv_nmos w=0.4u l=0.13u $ as xdown2_na
xdown2_nc down2 count2_slave down2_clear vss sg13_lv_nmos w=0.4u l=0.13u $ as xdown2_na
xdown2_nd down2_clear borrow2_b vss vss sg13_lv_nmos w=0.4u l=0.13u $ as xdown2_na
xdown2_pa down2_top count2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ two in series, twice the NMOS
xdown2_pb down2_top borrow2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ as xdown2_pa
xdown2_pc down2 count2_slave down2_top vdd sg13_lv_pmos w=0.8u l=0.13u $ as xdown2_pa
xdown2_pd down2 borrow2_b down2_top vdd sg13_lv_pmos w=0.8u l=0.13u $ as xdown2_pa

* bit 3, count3 and not borrow3
* Counting down from a load never sets bit 3, so it needs no borrow into a clear bit.
xdown3_na down3 count3_slave vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
xdown3_nb down3 borrow3 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
xdown3_pa down3_stack count3_slave vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ two in series
xdown3_pb down3 borrow3 down3_stack vdd sg13_lv_pmos w=0.8u l=0.13u $ as xdown3_pa

* borrows for the count after this one, low while count1 to count0 are at 01 and count2 to count0 at 001
xstep_borrow2_na step_borrow2_b count1_slave step_borrow2_stack vss sg13_lv_nmos w=0.4u l=0.13u $ two in series
xstep_borrow2_nb step_borrow2_stack count0 vss vss sg13_lv_nmos w=0.4u l=0.13u $ as xstep_borrow2_na
xstep_borrow2_pa step_borrow2_b count1_slave vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ one of two in parallel
xstep_borrow2_pb step_borrow2_b count0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ as xstep_borrow2_pa
xstep_borrow3_na step_borrow3_b count2_slave step_borrow3_s1 vss sg13_lv_nmos w=0.6u l=0.13u $ three in series
xstep_borrow3_nb step_borrow3_s1 count1_slave step_borrow3_s2 vss sg13_lv_nmos w=0.6u l=0.13u $ as xstep_borrow3_na
xstep_borrow3_nc step_borrow3_s2 count0 vss vss sg13_lv_nmos w=0.6u l=0.13u $ as xstep_borrow3_na
xstep_borrow3_pa step_borrow3_b count2_slave vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ one of three in parallel
xstep_borrow3_pb step_borrow3_b count1_slave vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ as xstep_borrow3_pa
xstep_borrow3_pc step_borrow3_b count0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ as xstep_borrow3_pa

* borrows of M itself, static
xload_clear2_na load_clear2 m1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, static between loads
xload_clear2_nb load_clear2 m0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
xload_clear2_pa load_clear2_stack m1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum
xload_clear2_pb load_clear2 m0 load_clear2_stack vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum
xload_borrow2_n load_borrow2_b load_clear2 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
xload_borrow2_p load_borrow2_b load_clear2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum
xload_clear3_na load_clear3 m2 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, static between loads
xload_clear3_nb load_clear3 m1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
xload_clear3_nc load_clear3 m0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
xload_clear3_pa load_clear3_s1 m2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum
xload_clear3_pb load_clear3_s2 m1 load_clear3_s1 vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum
xload_clear3_pc load_clear3 m0 load_clear3_s2 vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum
xload_borrow3_n load_borrow3_b load_clear3 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
xload_borrow3_p load_borrow3_b load_clear3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum

* load select, M from the pins while terminal is set, else the count down
* A pass-gate pair takes no gate delay of its own on the count paths.
xload0_n m0 terminal next0 vss sg13_lv_nmos w=0.4u l=0.13u $ the pins are static through a load
xload0_p m0 terminal_b next0 vdd sg13_lv_pmos w=0.4u l=0.13u $ as the NMOS
xstep0_n count0_b terminal_b next0 vss sg13_lv_nmos w=0.4u l=0.13u $ as xload0_n
xstep0_p count0_b terminal next0 vdd sg13_lv_pmos w=0.4u l=0.13u $ as the NMOS
xload1_n m1 terminal next1 vss sg13_lv_nmos w=0.4u l=0.13u $ as xload0_n
xload1_p m1 terminal_b next1 vdd sg13_lv_pmos w=0.4u l=0.13u $ as the NMOS
xstep1_n down1 terminal_b next1 vss sg13_lv_nmos w=0.4u l=0.13u $ as xload0_n
xstep1_p down1 terminal next1 vdd sg13_lv_pmos w=0.4u l=0.13u $ as the NMOS
xload2_n m2 terminal next2 vss sg13_lv_nmos w=0.4u l=0.13u $ as xload0_n
xload2_p m2 terminal_b next2 vdd sg13_lv_pmos w=0.4u l=0.13u $ as the NMOS
xstep2_n down2 terminal_b next2 vss sg13_lv_nmos w=0.4u l=0.13u $ as xload0_n
xstep2_p down2 terminal next2 vdd sg13_lv_pmos w=0.4u l=0.13u $ as the NMOS
xload3_n m3 terminal next3 vss sg13_lv_nmos w=0.4u l=0.13u $ as xload0_n
xload3_p m3 terminal_b next3 vdd sg13_lv_pmos w=0.4u l=0.13u $ as the NMOS
xstep3_n down3 terminal_b next3 vss sg13_lv_nmos w=0.4u l=0.13u $ as xload0_n
xstep3_p down3 terminal next3 vdd sg13_lv_pmos w=0.4u l=0.13u $ as the NMOS
xload4_n load_borrow2_b terminal next_borrow2_b vss sg13_lv_nmos w=0.4u l=0.13u $ as xload0_n
xload4_p load_borrow2_b terminal_b next_borrow2_b vdd sg13_lv_pmos w=0.4u l=0.13u $ as the NMOS
xstep4_n step_borrow2_b terminal_b next_borrow2_b vss sg13_lv_nmos w=0.4u l=0.13u $ as xload0_n
xstep4_p step_borrow2_b terminal next_borrow2_b vdd sg13_lv_pmos w=0.4u l=0.13u $ as the NMOS
xload5_n load_borrow3_b terminal next_borrow3_b vss sg13_lv_nmos w=0.4u l=0.13u $ as xload0_n
xload5_p load_borrow3_b terminal_b next_borrow3_b vdd sg13_lv_pmos w=0.4u l=0.13u $ as the NMOS
xstep5_n step_borrow3_b terminal_b next_borrow3_b vss sg13_lv_nmos w=0.4u l=0.13u $ as xload0_n
xstep5_p step_borrow3_b terminal next_borrow3_b vdd sg13_lv_pmos w=0.4u l=0.13u $ as the NMOS

* count
xcount0 vdd vss clock clk_b next0 count0 count0_slave divider_flop
xcount1 vdd vss clock clk_b next1 count1 count1_slave divider_flop
xcount2 vdd vss clock clk_b next2 count2 count2_slave divider_flop
xcount3 vdd vss clock clk_b next3 count3 count3_slave divider_flop
xborrow2 vdd vss clock clk_b next_borrow2_b borrow2_b borrow2 divider_flop
xborrow3 vdd vss clock clk_b next_borrow3_b borrow3_b borrow3 divider_flop

* terminal count, set from a count of 2 or by reset
xterminal_na terminal_next_b count1 terminal_s1 vss sg13_lv_nmos w=0.6u l=0.13u $ four in series
xterminal_nb terminal_s1 count0_slave terminal_s2 vss sg13_lv_nmos w=0.6u l=0.13u $ as xterminal_na
xterminal_nc terminal_s2 count2_slave terminal_s3 vss sg13_lv_nmos w=0.6u l=0.13u $ as xterminal_na
xterminal_nd terminal_s3 count3_slave vss vss sg13_lv_nmos w=0.6u l=0.13u $ as xterminal_na
xterminal_ne terminal_next_b reset vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, reset is static
xterminal_pa terminal_top reset vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ two in series
xterminal_pb terminal_next_b count1 terminal_top vdd sg13_lv_pmos w=0.6u l=0.13u $ as xterminal_pa
xterminal_pc terminal_next_b count0_slave terminal_top vdd sg13_lv_pmos w=0.6u l=0.13u $ as xterminal_pa
xterminal_pd terminal_next_b count2_slave terminal_top vdd sg13_lv_pmos w=0.6u l=0.13u $ as xterminal_pa
xterminal_pe terminal_next_b count3_slave terminal_top vdd sg13_lv_pmos w=0.6u l=0.13u $ as xterminal_pa
xterminal vdd vss clock clk_b terminal_next_b terminal_b terminal_slave divider_flop
xterminal_n terminal terminal_b vss vss sg13_lv_nmos w=0.4u l=0.13u $ drives four load selects
xterminal_p terminal terminal_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ twice the NMOS

* retimed terminal count, one clk edge later
xretime vdd vss clock clk_b terminal_b retimed_b retimed divider_flop

* out = not (retimed or reset)
* Reset holds out low without a clock, since the flops take any state at power-up until clk runs.
xgate_pa gate_stack reset vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ two in series, the rise starts fb's edge
xgate_pb gated retimed gate_stack vdd sg13_lv_pmos w=1.6u l=0.13u $ as xgate_pa
xgate_na gated retimed vss vss sg13_lv_nmos w=0.6u l=0.13u $ the fall is off the fb edge
xgate_nb gated reset vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, reset is static

* output buffer
* The phase detector answers a slow edge later than a sharp one, so fb must rise as fast as the reference.
xout1_p gated_b gated vdd vdd sg13_lv_pmos w=1u l=0.13u $ a quarter of the output stage
xout1_n gated_b gated vss vss sg13_lv_nmos w=0.5u l=0.13u $ half the PMOS
xout2_p out gated_b vdd vdd sg13_lv_pmos w=4u l=0.13u $ as strong as the reference's driver
xout2_n out gated_b vss vss sg13_lv_nmos w=2u l=0.13u $ half the PMOS

* estimated wire loads
* The block is about 25 by 15 um, so the clock nets run about 30 um and the rest under 10 um.
xw_clk_in clk_in vss cparasitic c=1f
xw_clk_b clk_b vss cparasitic c=3f
xw_clock clock vss cparasitic c=3f
xw_terminal terminal vss cparasitic c=1f
xw_terminal_b terminal_b vss cparasitic c=1f

.ends divider

* static flop on the rising clk edge; slave holds the inverse of q
* Both latches close through a clocked inverter, so the state holds with clk stopped at either level.
.subckt divider_flop vdd vss clk clk_b d q slave

* master, transparent while clk is low
xmaster_pass_n d clk_b master vss sg13_lv_nmos w=0.4u l=0.13u $ minimum pass gate, d settles a period ahead
xmaster_pass_p d clk master vdd sg13_lv_pmos w=0.4u l=0.13u $ as the NMOS
xmaster_inv_n master_b master vss vss sg13_lv_nmos w=0.5u l=0.13u $ drives the slave pass gate and the keeper
xmaster_inv_p master_b master vdd vdd sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
xmaster_keep_pc master_keep_p clk_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum keeper, it holds against leakage only
xmaster_keep_p master master_b master_keep_p vdd sg13_lv_pmos w=0.15u l=0.13u $ as xmaster_keep_pc
xmaster_keep_n master master_b master_keep_n vss sg13_lv_nmos w=0.15u l=0.13u $ as xmaster_keep_pc
xmaster_keep_nc master_keep_n clk vss vss sg13_lv_nmos w=0.15u l=0.13u $ as xmaster_keep_pc

* slave, transparent while clk is high
xslave_pass_n master_b clk slave vss sg13_lv_nmos w=0.6u l=0.13u $ slave carries up to three gates
xslave_pass_p master_b clk_b slave vdd sg13_lv_pmos w=0.6u l=0.13u $ as the NMOS
xq_n q slave vss vss sg13_lv_nmos w=0.6u l=0.13u $ drives up to four gates
xq_p q slave vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ twice the NMOS
xslave_keep_pc slave_keep_p clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum keeper, as in the master
xslave_keep_p slave q slave_keep_p vdd sg13_lv_pmos w=0.15u l=0.13u $ as xslave_keep_pc
xslave_keep_n slave q slave_keep_n vss sg13_lv_nmos w=0.15u l=0.13u $ as xslave_keep_pc
xslave_keep_nc slave_keep_n clk_b vss vss sg13_lv_nmos w=0.15u l=0.13u $ as xslave_keep_pc

.ends divider_flop
