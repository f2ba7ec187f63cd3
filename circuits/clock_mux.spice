* Gyrex clock mux, VCO or reference onto the spine, each gated on its own low phase

.subckt clock_mux vdd vss vco ref select_vco select_ref out

* clock inverses
xvco_b_n vco_b vco vss vss sg13_lv_nmos w=1.6u l=0.13u $ 9.8 um of pass and keeper clock gates in about 50 ps
xvco_b_p vco_b vco vdd vdd sg13_lv_pmos w=3.2u l=0.13u $ twice the NMOS for even edges
xref_b_n ref_b ref vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum for two pass gates, which keeps the load on ref small
xref_b_p ref_b ref vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS

* clear delay on select_vco
* hold falls through the rppd onto the cap_cmim once select_vco drops, and clear asserts 13 to 22 ns later over the
* corners. The synchroniser closes the VCO gate within 3.2 ns of the drop (3.17 ns in the mux bench at slow), so the
* clear always finds it closed, and the ring stops two reference cycles after the drop with the clear already set.
xselect_b_n select_b select_vco vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, drives two gates
xselect_b_p select_b select_vco vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
xhold_p hold select_b vdd vdd sg13_lv_pmos w=2u l=0.13u $ lets the clear go within 1.21 ns of select_vco rising at slow
xhold_n hold_r select_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ in series with 75 kOhm, its own resistance is small
xhold_r hold_r hold vss rppd w=0.5u l=144u b=0 $ 75 kOhm, RC 22 ns with xhold_c
xhold_c hold vss cap_cmim w=14.1u l=14.1u $ 300 fF
xclear_n clear hold vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, since hold falls slowly through its threshold anyway
xclear_p clear hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
xclear_b_n clear_b clear vss vss sg13_lv_nmos w=0.5u l=0.13u $ sharpens the slow clear edge for the flops' six NANDs
xclear_b_p clear_b clear vdd vdd sg13_lv_pmos w=1u l=0.13u $ twice the NMOS

* synchroniser, three flops on the falling VCO edge
* select_vco can land at the first flop's balance point on every change, because the loop and the logic fix its
* phase to the VCO, so the first two flops regenerate fast and the third drives the gate latch.
xfirst vdd vss vco vco_b clear_b select_vco sync1 sync1_node clock_mux_fast_flop
xsecond vdd vss vco vco_b clear_b sync1 sync2 sync2_node clock_mux_fast_flop
xthird vdd vss vco vco_b clear_b sync2 sync3 sync3_node clock_mux_flop

* VCO gate permit, low while the reference gate is open or the clear asserts
xvco_permit_na vco_permit ref_enable vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, static between mode changes
xvco_permit_nb vco_permit clear vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
xvco_permit_pa vco_permit_stack ref_enable vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ two in series
xvco_permit_pb vco_permit clear vco_permit_stack vdd sg13_lv_pmos w=0.6u l=0.13u $ as xvco_permit_pa

* VCO gate latch, transparent while vco is low
* Its input is the third flop's slave node, which changes on the falling edge that opens this latch, so the
* path to vco_enable has half a VCO period. It settled 131 ps before the next rising edge in the mux bench at slow.
* The permit enters after the latch, off that path.
xvco_pass_n sync3_node vco_b vco_latch vss sg13_lv_nmos w=0.8u l=0.13u $ on the half-period path
xvco_pass_p sync3_node vco vco_latch vdd sg13_lv_pmos w=0.8u l=0.13u $ as the NMOS
xvco_nand_pa vco_enable_b vco_latch vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ closes the gate, drives the enable inverter
xvco_nand_pb vco_enable_b vco_permit vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ static in every mode
xvco_nand_na vco_enable_b vco_latch vco_nand_stack vss sg13_lv_nmos w=1.5u l=0.13u $ two in series, opens the gate
xvco_nand_nb vco_nand_stack vco_permit vss vss sg13_lv_nmos w=1.5u l=0.13u $ as xvco_nand_na
xvco_enable_n vco_enable vco_enable_b vss vss sg13_lv_nmos w=2u l=0.13u $ 11 um of combining gate in about 50 ps
xvco_enable_p vco_enable vco_enable_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ twice the NMOS
xvco_keep_n vco_enable vco vco_latch vss sg13_lv_nmos w=0.3u l=0.13u $ minimum feedback pass gate
xvco_keep_p vco_enable vco_b vco_latch vdd sg13_lv_pmos w=0.3u l=0.13u $ as the NMOS

* reference gate request, held off while the VCO gate is open
xselect_ref_b_n select_ref_b select_ref vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, static
xselect_ref_b_p select_ref_b select_ref vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
xref_request_a ref_request select_ref_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, static
xref_request_b ref_request vco_enable vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
xref_request_pa ref_request_stack select_ref_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ two in series
xref_request_pb ref_request vco_enable ref_request_stack vdd sg13_lv_pmos w=0.6u l=0.13u $ as xref_request_pa

* reference gate latch, transparent while ref is low
xref_pass_n ref_request ref_b ref_latch vss sg13_lv_nmos w=0.3u l=0.13u $ minimum pass gate
xref_pass_p ref_request ref ref_latch vdd sg13_lv_pmos w=0.3u l=0.13u $ as the NMOS
xref_enable_b_n ref_enable_b ref_latch vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
xref_enable_b_p ref_enable_b ref_latch vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
xref_enable_n ref_enable ref_enable_b vss vss sg13_lv_nmos w=0.5u l=0.13u $ drives the gated reference's NAND
xref_enable_p ref_enable ref_enable_b vdd vdd sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
xref_keep_n ref_enable ref ref_latch vss sg13_lv_nmos w=0.3u l=0.13u $ minimum feedback pass gate
xref_keep_p ref_enable ref_b ref_latch vdd sg13_lv_pmos w=0.3u l=0.13u $ as the NMOS

* gated reference
xref_nand_pa ref_gated_b ref vdd vdd sg13_lv_pmos w=1u l=0.13u $ 50 MHz, edge speed matters little
xref_nand_pb ref_gated_b ref_enable vdd vdd sg13_lv_pmos w=1u l=0.13u $ as xref_nand_pa
xref_nand_na ref_gated_b ref ref_nand_stack vss sg13_lv_nmos w=1u l=0.13u $ two in series
xref_nand_nb ref_nand_stack ref_enable vss vss sg13_lv_nmos w=1u l=0.13u $ as xref_nand_na
xref_gated_n ref_gated ref_gated_b vss vss sg13_lv_nmos w=1.5u l=0.13u $ drives 23 um of combining gate
xref_gated_p ref_gated ref_gated_b vdd vdd sg13_lv_pmos w=3u l=0.13u $ twice the NMOS

* combining gate, out = not (vco and vco_enable, or ref_gated)
* vco sits next to out on both sides, with its partners static in VCO mode, so rise and fall see fixed stacks.
xcombine_vco_n out vco combine_n vss sg13_lv_nmos w=4.5u l=0.13u ng=2 $ with 9 um in series, about the 3 um tap NMOS
xcombine_enable_n combine_n vco_enable vss vss sg13_lv_nmos w=9u l=0.13u ng=3 $ static in VCO mode, twice xcombine_vco_n
xcombine_ref_n out ref_gated vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ as the tap NMOS, reference edges only
xcombine_ref_p combine_p ref_gated vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 $ static in VCO mode, twice xcombine_vco_p
xcombine_vco_p out vco combine_p vdd sg13_lv_pmos w=9.4u l=0.13u ng=4 $ rise against fall, centres the duty error over corners
xcombine_enable_p out vco_enable combine_p vdd sg13_lv_pmos w=2u l=0.13u $ holds out high in bypass only, small drain on out

* estimated wire loads
* The block is about 30 um on a side, so each net is 1 to 3 fF of Metal2.
xw_vco_b vco_b vss cparasitic c=3f
xw_ref_b ref_b vss cparasitic c=2f
xw_hold hold vss cparasitic c=2f
xw_clear clear vss cparasitic c=2f
xw_clear_b clear_b vss cparasitic c=3f
xw_sync1 sync1 vss cparasitic c=1f
xw_sync2 sync2 vss cparasitic c=1f
xw_sync3_node sync3_node vss cparasitic c=1f
xw_vco_latch vco_latch vss cparasitic c=1f
xw_vco_permit vco_permit vss cparasitic c=1f
xw_vco_enable vco_enable vss cparasitic c=3f
xw_ref_request ref_request vss cparasitic c=1f
xw_ref_enable ref_enable vss cparasitic c=2f
xw_ref_gated ref_gated vss cparasitic c=2f
xw_combine_n combine_n vss cparasitic c=1f
xw_combine_p combine_p vss cparasitic c=1f

.ends clock_mux

* static flop on the falling clk edge with an asynchronous clear to 0
* slave is the slave latch's own node, for a load that needs the new state early, and q is its driven copy. Its d
* comes from another flop on the same edge.
.subckt clock_mux_flop vdd vss clk clk_b clear_b d q slave

* master, transparent while clk is high
xmaster_pass_n d clk master vss sg13_lv_nmos w=0.3u l=0.13u $ minimum pass gate, d settles a whole period ahead
xmaster_pass_p d clk_b master vdd sg13_lv_pmos w=0.3u l=0.13u $ as the NMOS
xmaster_nand_pa master_b master vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ drives the keeper and the slave driver
xmaster_nand_pb master_b clear_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ as xmaster_nand_pa
xmaster_nand_na master_b master master_stack vss sg13_lv_nmos w=0.6u l=0.13u $ two in series
xmaster_nand_nb master_stack clear_b vss vss sg13_lv_nmos w=0.6u l=0.13u $ as xmaster_nand_na
xmaster_drive_n master_drive master_b vss vss sg13_lv_nmos w=0.8u l=0.13u $ drives the slave through its pass gate
xmaster_drive_p master_drive master_b vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ twice the NMOS
xmaster_keep_inv_n master_keep master_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum keeper, weaker than d's driver
xmaster_keep_inv_p master_keep master_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum
xmaster_keep_n master_keep clk_b master vss sg13_lv_nmos w=0.3u l=0.13u $ minimum feedback pass gate
xmaster_keep_p master_keep clk master vdd sg13_lv_pmos w=0.3u l=0.13u $ as the NMOS

* slave, transparent while clk is low
xslave_pass_n master_drive clk_b slave vss sg13_lv_nmos w=0.8u l=0.13u $ on the half-period path to the VCO gate
xslave_pass_p master_drive clk slave vdd sg13_lv_pmos w=0.8u l=0.13u $ as the NMOS
xslave_nand_pa slave_b slave vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ drives the keeper and the output inverter
xslave_nand_pb slave_b clear_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ as xslave_nand_pa
xslave_nand_na slave_b slave slave_stack vss sg13_lv_nmos w=0.6u l=0.13u $ two in series
xslave_nand_nb slave_stack clear_b vss vss sg13_lv_nmos w=0.6u l=0.13u $ as xslave_nand_na
xslave_keep_inv_n slave_keep slave_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum keeper, weaker than the master driver
xslave_keep_inv_p slave_keep slave_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum
xslave_keep_n slave_keep clk slave vss sg13_lv_nmos w=0.3u l=0.13u $ minimum feedback pass gate
xslave_keep_p slave_keep clk_b slave vdd sg13_lv_pmos w=0.3u l=0.13u $ as the NMOS
xq_n q slave_b vss vss sg13_lv_nmos w=0.5u l=0.13u $ output, stiff against the next master's keeper
xq_p q slave_b vdd vdd sg13_lv_pmos w=1u l=0.13u $ twice the NMOS

.ends clock_mux_flop

* fast-regenerating flop on the falling clk edge with an asynchronous clear to 0
* Each latch closes its loop through a clocked inverter instead of an inverter and a pass gate, so only two nodes
* regenerate, and its forward NAND is wide with the clear devices kept off its output. As the first flop its time
* constant is 46.5 ps at slow and 32.0 ps at typical (mux_sync bench on the schematic, working tree of 92e9716).
.subckt clock_mux_fast_flop vdd vss clk clk_b clear_b d q slave

* master, transparent while clk is high
xmaster_pass_n d clk master vss sg13_lv_nmos w=0.5u l=0.13u $ d can be the asynchronous select, through 1 kOhm
xmaster_pass_p d clk_b master vdd sg13_lv_pmos w=0.5u l=0.13u $ as the NMOS
xmaster_nand_pa master_b master vdd vdd sg13_lv_pmos w=2u l=0.13u $ regenerates, wide against master_b's load
xmaster_nand_pb master_b clear_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum drain on master_b, static but for the clear
xmaster_nand_na master_b master master_stack vss sg13_lv_nmos w=2u l=0.13u $ as xmaster_nand_pa
xmaster_nand_nb master_stack clear_b vss vss sg13_lv_nmos w=4u l=0.13u $ twice xmaster_nand_na, so the stack acts nearly as one
xmaster_drive_n master_drive master_b vss vss sg13_lv_nmos w=0.6u l=0.13u $ small, its gates load master_b
xmaster_drive_p master_drive master_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ twice the NMOS
xmaster_keep_pc master_keep_p clk vdd vdd sg13_lv_pmos w=2u l=0.13u $ as wide as xmaster_keep_p, so the stack regenerates
xmaster_keep_p master master_b master_keep_p vdd sg13_lv_pmos w=2u l=0.13u $ feedback as strong as the NAND
xmaster_keep_n master master_b master_keep_n vss sg13_lv_nmos w=1u l=0.13u $ half the PMOS
xmaster_keep_nc master_keep_n clk_b vss vss sg13_lv_nmos w=1u l=0.13u $ as xmaster_keep_n

* slave, transparent while clk is low
xslave_pass_n master_drive clk_b slave vss sg13_lv_nmos w=0.8u l=0.13u $ as in clock_mux_flop
xslave_pass_p master_drive clk slave vdd sg13_lv_pmos w=0.8u l=0.13u $ as the NMOS
xslave_nand_pa slave_b slave vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ regenerates an unresolved master's level over the high phase
xslave_nand_pb slave_b clear_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum, as xmaster_nand_pb
xslave_nand_na slave_b slave slave_stack vss sg13_lv_nmos w=1.2u l=0.13u $ as xslave_nand_pa
xslave_nand_nb slave_stack clear_b vss vss sg13_lv_nmos w=2.4u l=0.13u $ twice xslave_nand_na
xslave_keep_pc slave_keep_p clk_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ as wide as xslave_keep_p
xslave_keep_p slave slave_b slave_keep_p vdd sg13_lv_pmos w=1.2u l=0.13u $ as strong as the NAND
xslave_keep_n slave slave_b slave_keep_n vss sg13_lv_nmos w=0.6u l=0.13u $ half the PMOS
xslave_keep_nc slave_keep_n clk vss vss sg13_lv_nmos w=0.6u l=0.13u $ as xslave_keep_n
xq_n q slave_b vss vss sg13_lv_nmos w=0.5u l=0.13u $ output, drives the next flop's pass gate
xq_p q slave_b vdd vdd sg13_lv_pmos w=1u l=0.13u $ twice the NMOS

.ends clock_mux_fast_flop
