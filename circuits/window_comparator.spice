* Gyrex window comparator on vcap

.subckt window_comparator vdd vss enable icomp clk vcap vmid outer_high inner_high inner_low outer_low

* enable
xenable_n enable_b enable vss vss sg13_lv_nmos w=0.5u l=0.13u
xenable_p enable_b enable vdd vdd sg13_lv_pmos w=1u l=0.13u

* ladder, 20 units of 600 Ohm for 100 uA
* The switches drop under 2 mV each, which moves a tap by at most 0.8 of one drop.
xswitch_top top enable_b vdd vdd sg13_lv_pmos w=120u l=0.13u ng=24
xr01 top r01 vss rppd w=2u l=4.36u b=0
xr02 r01 r02 vss rppd w=2u l=4.36u b=0
xr03 r02 r03 vss rppd w=2u l=4.36u b=0
xr04 r03 tap80 vss rppd w=2u l=4.36u b=0
xr05 tap80 r05 vss rppd w=2u l=4.36u b=0
xr06 r05 r06 vss rppd w=2u l=4.36u b=0
xr07 r06 tap65 vss rppd w=2u l=4.36u b=0
xr08 tap65 r08 vss rppd w=2u l=4.36u b=0
xr09 r08 r09 vss rppd w=2u l=4.36u b=0
xr10 r09 vmid vss rppd w=2u l=4.36u b=0
xr11 vmid r11 vss rppd w=2u l=4.36u b=0
xr12 r11 r12 vss rppd w=2u l=4.36u b=0
xr13 r12 tap35 vss rppd w=2u l=4.36u b=0
xr14 tap35 r14 vss rppd w=2u l=4.36u b=0
xr15 r14 r15 vss rppd w=2u l=4.36u b=0
xr16 r15 tap20 vss rppd w=2u l=4.36u b=0
xr17 tap20 r17 vss rppd w=2u l=4.36u b=0
xr18 r17 r18 vss rppd w=2u l=4.36u b=0
xr19 r18 r19 vss rppd w=2u l=4.36u b=0
xr20 r19 bottom vss rppd w=2u l=4.36u b=0
xswitch_bottom bottom enable vss vss sg13_lv_nmos w=48u l=0.13u ng=8

* preamp bias, 5 uA a preamp
xicomp icomp icomp vdd vdd sg13_lv_pmos w=8u l=2u
xnbias_feed nbias icomp vdd vdd sg13_lv_pmos w=4u l=2u
xnbias nbias nbias vss vss sg13_lv_nmos w=2u l=2u

* clock phases
* Both latch types resolve on the falling clk edge, the NMOS ones from clkb and the PMOS ones from clkd.
xclkb_n clkb clk vss vss sg13_lv_nmos w=1u l=0.13u
xclkb_p clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u
xclkd_n clkd clkb vss vss sg13_lv_nmos w=1u l=0.13u
xclkd_p clkd clkb vdd vdd sg13_lv_pmos w=2u l=0.13u

* comparators
xouter_high vdd vss nbias clkb vcap tap80 outer_high window_comparator_above
xinner_high vdd vss nbias clkb vcap tap65 inner_high window_comparator_above
xinner_low vdd vss icomp clkd vcap tap35 inner_low window_comparator_below
xouter_low vdd vss icomp clkd vcap tap20 outer_low window_comparator_below

.ends window_comparator

* vin above vref, NMOS preamp and latch
.subckt window_comparator_above vdd vss nbias clkb vin vref out

* preamp
xtail tail nbias vss vss sg13_lv_nmos w=2u l=2u
xin_vin dvin vin tail vss sg13_lv_nmos w=24u l=1u ng=6
xin_vref dvref vref tail vss sg13_lv_nmos w=24u l=1u ng=6
* Cascodes with the gate at vdd keep the latch's kick off the vcap input.
xcas_vin ovin vdd dvin vss sg13_lv_nmos w=8u l=0.3u ng=2
xcas_vref ovref vdd dvref vss sg13_lv_nmos w=8u l=0.3u ng=2
* The loads are 1 um wide because the kit's width mismatch is absolute, 0.01 um at one sigma.
xload_vin vdd ovin vss rppd w=1u l=190u b=0
xload_vref vdd ovref vss rppd w=1u l=190u b=0
* Small gate capacitors keep the cascodes saturated against the second stage's kick. Without them 0.45 fC
* reached vcap, and at 5u/2u the first stage lagged the bench's ramp enough to add 2 mV at slow.
xsoak_vin vss ovin vss vss sg13_lv_nmos w=2u l=2u
xsoak_vref vss ovref vss vss sg13_lv_nmos w=2u l=2u

* second stage
* A second stage divides the latch's offset by the first stage's gain of 3.2 to 4.1 once more, because the
* cascodes leave no headroom for a larger first-stage load at 0.8 vdd.
xtail2 tail2 nbias vss vss sg13_lv_nmos w=1u l=2u $ half the first stage's current
xamp_vin avin ovin tail2 vss sg13_lv_nmos w=8u l=2u ng=2 $ long for Vgs, so 0.14 V stays across it at slow
xamp_vref avref ovref tail2 vss sg13_lv_nmos w=8u l=2u ng=2
xload2_vin vdd avin vss rppd w=0.5u l=380u b=0 $ 0.23 to 0.31 V drop
xload2_vref vdd avref vss rppd w=0.5u l=380u b=0

* latch
* Twice the minimum length in the regenerating pairs keeps their offset small against the preamp's gain of 12
* to 23. The inputs are half their earlier width, which halves their kick into the second stage.
xlatch_tail lt clkb vss vss sg13_lv_nmos w=4u l=0.13u
xlatch_in1 p1 avin lt vss sg13_lv_nmos w=4u l=0.26u
xlatch_in2 p2 avref lt vss sg13_lv_nmos w=4u l=0.26u
xlatch_n1 x1 x2 p1 vss sg13_lv_nmos w=2u l=0.26u
xlatch_n2 x2 x1 p2 vss sg13_lv_nmos w=2u l=0.26u
xlatch_p1 x1 x2 vdd vdd sg13_lv_pmos w=2u l=0.26u
xlatch_p2 x2 x1 vdd vdd sg13_lv_pmos w=2u l=0.26u
xreset_x1 x1 clkb vdd vdd sg13_lv_pmos w=1u l=0.13u
xreset_x2 x2 clkb vdd vdd sg13_lv_pmos w=1u l=0.13u
xreset_p1 p1 clkb vdd vdd sg13_lv_pmos w=1u l=0.13u
xreset_p2 p2 clkb vdd vdd sg13_lv_pmos w=1u l=0.13u

* hold latch
* Inverters give the latch outputs a load that does not depend on the held state. Driving the set-reset
* gates directly gave 13 mV of hysteresis.
* Each inverter pulls up from the other latch node, so it sets or resets the hold latch only once that node is
* a threshold above its own. Near balance both latch nodes dip together before they part, and inverters from vdd
* followed the dip and put a runt on the flag.
xbuf1_n y1 x1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbuf1_p y1 x1 x2 vdd sg13_lv_pmos w=1u l=0.13u
xbuf2_n y2 x2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbuf2_p y2 x2 x1 vdd sg13_lv_pmos w=1u l=0.13u
xset_pa sa y1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xset_pb qb q sa vdd sg13_lv_pmos w=2u l=0.13u
xset_na qb y1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xset_nb qb q vss vss sg13_lv_nmos w=0.5u l=0.13u
xrst_pa sb y2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xrst_pb q qb sb vdd sg13_lv_pmos w=2u l=0.13u
xrst_na q y2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xrst_nb q qb vss vss sg13_lv_nmos w=0.5u l=0.13u
xout_n out qb vss vss sg13_lv_nmos w=1u l=0.13u
xout_p out qb vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends window_comparator_above

* vin below vref, PMOS preamp and latch
.subckt window_comparator_below vdd vss pbias clkd vin vref out

* preamp
xtail tail pbias vdd vdd sg13_lv_pmos w=4u l=2u
xin_vin dvin vin tail tail sg13_lv_pmos w=24u l=1u ng=6
xin_vref dvref vref tail tail sg13_lv_pmos w=24u l=1u ng=6
* Cascodes with the gate at vss keep the latch's kick off the vcap input.
xcas_vin ovin vss dvin dvin sg13_lv_pmos w=8u l=0.3u ng=2
xcas_vref ovref vss dvref dvref sg13_lv_pmos w=8u l=0.3u ng=2
xload_vin ovin vss vss rppd w=1u l=190u b=0
xload_vref ovref vss vss rppd w=1u l=190u b=0
* Small gate capacitors keep the cascodes saturated against the second stage's kick.
xsoak_vin vdd ovin vdd vdd sg13_lv_pmos w=2u l=2u
xsoak_vref vdd ovref vdd vdd sg13_lv_pmos w=2u l=2u

* second stage
xtail2 tail2 pbias vdd vdd sg13_lv_pmos w=2u l=2u $ half the first stage's current
xamp_vin avin ovin tail2 tail2 sg13_lv_pmos w=16u l=1u ng=4 $ wide for gm, with 0.17 V across it at slow
xamp_vref avref ovref tail2 tail2 sg13_lv_pmos w=16u l=1u ng=4
xload2_vin avin vss vss rppd w=0.5u l=380u b=0 $ 0.22 to 0.32 V drop
xload2_vref avref vss vss rppd w=0.5u l=380u b=0

* latch
xlatch_tail lt clkd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xlatch_in1 p1 avin lt vdd sg13_lv_pmos w=4u l=0.26u $ half width, as in the NMOS latch
xlatch_in2 p2 avref lt vdd sg13_lv_pmos w=4u l=0.26u
xlatch_p1 x1 x2 p1 vdd sg13_lv_pmos w=4u l=0.26u
xlatch_p2 x2 x1 p2 vdd sg13_lv_pmos w=4u l=0.26u
xlatch_n1 x1 x2 vss vss sg13_lv_nmos w=2u l=0.26u
xlatch_n2 x2 x1 vss vss sg13_lv_nmos w=2u l=0.26u
xreset_x1 x1 clkd vss vss sg13_lv_nmos w=1u l=0.13u
xreset_x2 x2 clkd vss vss sg13_lv_nmos w=1u l=0.13u
xreset_p1 p1 clkd vss vss sg13_lv_nmos w=1u l=0.13u
xreset_p2 p2 clkd vss vss sg13_lv_nmos w=1u l=0.13u

* hold latch
* Inverters give the latch outputs a load that does not depend on the held state. Driving the set-reset
* gates directly gave 13 mV of hysteresis.
* Each inverter pulls down to the other latch node, so it acts only once its own node is a threshold above it.
xbuf1_n y1 x1 x2 vss sg13_lv_nmos w=0.5u l=0.13u
xbuf1_p y1 x1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbuf2_n y2 x2 x1 vss sg13_lv_nmos w=0.5u l=0.13u
xbuf2_p y2 x2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xset_pa q y1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xset_pb q qb vdd vdd sg13_lv_pmos w=1u l=0.13u
xset_na q y1 sa vss sg13_lv_nmos w=1u l=0.13u
xset_nb sa qb vss vss sg13_lv_nmos w=1u l=0.13u
xrst_pa qb y2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xrst_pb qb q vdd vdd sg13_lv_pmos w=1u l=0.13u
xrst_na qb y2 sb vss sg13_lv_nmos w=1u l=0.13u
xrst_nb sb q vss vss sg13_lv_nmos w=1u l=0.13u
xout_n out qb vss vss sg13_lv_nmos w=1u l=0.13u
xout_p out qb vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends window_comparator_below
