* Gyrex current-steering charge pump

.subckt charge_pump vdd vss ipump iamp up upb dn dnb preset vmid vctrl

* pump current reference, 25 uA in at ipump
xpref ipump ipump vdd vdd sg13_lv_pmos w=80u l=4u ng=8 $ same as xpsource, 1:1
xpcopy ntop ipump vdd vdd sg13_lv_pmos w=20u l=4u ng=2 $ quarter, 6.25 uA
xnref ntop ntop vss vss sg13_lv_nmos w=10u l=4u $ quarter of xnsource

* up and down sources, 4 um long for matching and flicker
xpsource psource ipump vdd vdd sg13_lv_pmos w=80u l=4u ng=8 $ near weak inversion, saturated at 0.2 vdd
xnsource nsource ntop vss vss sg13_lv_nmos w=40u l=4u ng=4 $ near weak inversion, saturated at 0.2 vdd

* steering switches
* Each pulse loses part of the switches' channel charge to the dummy side. At 8u and 4u the up side lost about
* 0.7 fC a cycle more than the down side, enough alone to hold fb 20 ps late, so both are half that size.
xpon psource up_on vctrl vdd sg13_lv_pmos w=4u l=0.13u $ about 20 mV drop at 0.8 vdd, 80 mV at mid-rail
xpoff psource up_off dummy vdd sg13_lv_pmos w=4u l=0.13u
xnon vctrl down_on nsource vss sg13_lv_nmos w=2u l=0.13u $ about 15 mV drop at 0.2 vdd, 80 mV at mid-rail
xnoff dummy down_off nsource vss sg13_lv_nmos w=2u l=0.13u

* quarter-scale replica of an up and down branch, both on
* The matching amplifier trims the down sources until the replica's midpoint sits at vctrl, so the NMOS's low
* output resistance (halo) cancels at every vctrl instead of skewing down against up.
xprep prep ipump vdd vdd sg13_lv_pmos w=20u l=4u ng=2
xponrep prep vss rmid vdd sg13_lv_pmos w=1u l=0.13u
xnonrep rmid vdd nrep vss sg13_lv_nmos w=0.5u l=0.13u
xnrep nrep ntop vss vss sg13_lv_nmos w=10u l=4u
* dominant pole of the matching loop
xcrep rmid vss cap_cmim w=36u l=36u $ 2 pF

* amplifier bias, 5 uA in at iamp
xpamp iamp iamp vdd vdd sg13_lv_pmos w=4u l=2u $ unit for every amplifier copy

* matching amplifier, current into ntop
xmatch vdd vss iamp vctrl rmid ntop matching_amplifier

* replica amplifier holding dummy at vctrl
xreplica vdd vss iamp vctrl dummy dummy replica_amplifier
* While only one source steers to vctrl the amplifier must carry the other at once, so dummy gets a hold capacitor.
xcdummy dummy vss cap_cmim w=36.5u l=36.5u $ 2 pF

* switch drive, gated off by preset
* One gate each keeps the four switch edges one stage after the pfd's aligned outputs. The PMOS gates fall fast
* and rise slowly, the NMOS gates the other way, so that each pair makes before it breaks. While both switches
* of a pair were off, the source charged or drained its node, and that charge went to the side that opened next.
xpresetn presetb preset vss vss sg13_lv_nmos w=1u l=0.13u
xpresetp presetb preset vdd vdd sg13_lv_pmos w=2u l=0.13u
xupon up_on up presetb vdd vss pump_nand2_up
xupoff up_off upb preset vdd vss pump_nor2_up
xdownon down_on dnb preset vdd vss pump_nor2_down
xdownoff down_off dn presetb vdd vss pump_nand2_down

* preset switch to vmid
* Wide, since at ss, 1.14 V and -40 C both halves are barely on at mid-rail.
xtgn vctrl preset vmid vss sg13_lv_nmos w=8u l=0.13u
xtgp vctrl presetb vmid vdd sg13_lv_pmos w=16u l=0.13u

.ends charge_pump


* up switch drive, fast fall
.subckt pump_nand2_up out a b vdd vss
xpa out a vdd vdd sg13_lv_pmos w=0.35u l=0.13u $ slow rise, the up switch turns off late
xpb out b vdd vdd sg13_lv_pmos w=0.35u l=0.13u
xna out a mid vss sg13_lv_nmos w=2u l=0.13u
xnb mid b vss vss sg13_lv_nmos w=2u l=0.13u
.ends pump_nand2_up

.subckt pump_nor2_up out a b vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=1u l=0.13u
xpb out b mid vdd sg13_lv_pmos w=1u l=0.13u
xna out a vss vss sg13_lv_nmos w=1u l=0.13u
xnb out b vss vss sg13_lv_nmos w=1u l=0.13u
.ends pump_nor2_up

* down switch drive, fast rise
.subckt pump_nor2_down out a b vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=4u l=0.13u
xpb out b mid vdd sg13_lv_pmos w=4u l=0.13u
xna out a vss vss sg13_lv_nmos w=0.5u l=0.13u
xnb out b vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends pump_nor2_down

.subckt pump_nand2_down out a b vdd vss
xpa out a vdd vdd sg13_lv_pmos w=2u l=0.13u
xpb out b vdd vdd sg13_lv_pmos w=2u l=0.13u
xna out a mid vss sg13_lv_nmos w=0.6u l=0.13u $ slow fall, the dummy-side switch turns off late
xnb mid b vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends pump_nand2_down


* Level-shifted weak-inversion input stage
* NMOS followers move both inputs down by a Vgs so that the PMOS pair covers 0.2 to 0.8 vdd at 1.14 V.
* out is the pair's single-ended output, falling as inp rises.
.subckt pump_input_stage vdd vss pbias inp inn out

* follower bias, 5 uA each
xcopy nbias pbias vdd vdd sg13_lv_pmos w=4u l=2u
xnbias nbias nbias vss vss sg13_lv_nmos w=2u l=2u

* level shifters
* The followers carry 5 uA so that the pair's gate capacitance leaves their pole well above the loop's crossover.
xfp vdd inp shiftp vss sg13_lv_nmos w=16u l=1u ng=2 $ wide for a low Vgs at ss and -40 C
xfn vdd inn shiftn vss sg13_lv_nmos w=16u l=1u ng=2
xsp shiftp nbias vss vss sg13_lv_nmos w=2u l=2u
xsn shiftn nbias vss vss sg13_lv_nmos w=2u l=2u

* input pair, 5 uA tail
xtail tail pbias vdd vdd sg13_lv_pmos w=4u l=2u
xinp out shiftp tail vdd sg13_lv_pmos w=40u l=1u ng=4 $ weak inversion at 2.5 uA
xinn mirror shiftn tail vdd sg13_lv_pmos w=40u l=1u ng=4
xloadd mirror mirror vss vss sg13_lv_nmos w=8u l=4u $ long for gain
xloado out mirror vss vss sg13_lv_nmos w=8u l=4u

.ends pump_input_stage


* Unity-gain buffer for the pump's dummy branch
.subckt replica_amplifier vdd vss pbias inp inn out

xinput vdd vss pbias inp inn first pump_input_stage

* output stage, 60 uA class A
* W/L 24 times the load's for 24 times its current keeps first near the mirror's voltage. The driver stays at
* 1 um because a 4 um one put 5 pF on first and slowed the amplifier to a 2 MHz crossover.
xdrive out first vss vss sg13_lv_nmos w=48u l=1u ng=8
xsource out pbias vdd vdd sg13_lv_pmos w=48u l=2u ng=12 $ 12 units, sources 25 uA with margin

* Miller compensation
xrz first zero vss rppd w=1u l=10u
xcc zero out cap_cmim w=14u l=14u $ 0.3 pF

.ends replica_amplifier


* Transconductor trimming the down sources
* Current flows into out while inn is above inp.
.subckt matching_amplifier vdd vss pbias inp inn out
xinput vdd vss pbias inp inn out pump_input_stage
.ends matching_amplifier
