* Gyrex tri-state phase-frequency detector

.subckt pfd vdd vss ref fb up upb dn dnb

* flip-flops with D tied high, outputs inverted
xflopup vdd vss ref rst qbup pfd_flop
xflopdown vdd vss fb rst qbdn pfd_flop

* reset when both are set, through an RC delay
* The NMOS on rst pulls against the rppd, so rst peaks near 0.7 vdd before the flops clear. It is stronger at fast
* and weaker at slow, so it lengthens the pulse at fast more than at slow, which narrows the spread that the gates
* in the loop give. It draws current only while rst is high.
xreset resetraw qbup qbdn vdd vss pfd_reset_nor
xrdelay resetraw rst vss rppd w=0.5u l=5.8u $ 3.1 kOhm, with the clear gates sets the pulse near 195 ps at typical
xcdelay rst vss cap_cmim w=1.14u l=1.15u $ smallest MIM the rules allow, the clear gates load rst far more
xbleed rst vdd vss vss sg13_lv_nmos w=0.15u l=0.35u $ 44 uA at typical (25 at slow, 69 at fast) with rst at 0.75 vdd

* aligned complementary outputs
xoutup vdd vss qbup upb up pfd_output
xoutdown vdd vss qbdn dnb dn pfd_output

.ends pfd


.subckt pfd_inverter in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u
xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends pfd_inverter

.subckt pfd_reset_nor out a b vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=8u l=0.13u $ wide stack, its rise is in the reset loop
xpb out b mid vdd sg13_lv_pmos w=8u l=0.13u
xna out a vss vss sg13_lv_nmos w=0.5u l=0.13u
xnb out b vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends pfd_reset_nor


* Static master-slave flip-flop with D high and asynchronous reset
* Reset clears both latch nodes and qb follows, so the reset cannot be released before the state is cleared.
.subckt pfd_flop vdd vss clk rst qb

xclock clk clkb vdd vss pfd_inverter

* master, loads a high while clk is low
xload master clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xclearmaster master rst vss vss sg13_lv_nmos w=1u l=0.13u
xmaster master masterb vdd vss pfd_inverter
xmasterfb masterb masterfb vdd vss pfd_inverter
xholdn masterfb clk master vss sg13_lv_nmos w=0.5u l=0.13u
xholdp masterfb clkb master vdd sg13_lv_pmos w=0.5u l=0.13u

* slave, follows while clk is high
xpassn masterfb clk slave vss sg13_lv_nmos w=1u l=0.13u
xpassp masterfb clkb slave vdd sg13_lv_pmos w=1u l=0.13u
xclearslave slave rst vss vss sg13_lv_nmos w=4u l=0.13u $ overrides xpass while master clears
xslave slave qb vdd vss pfd_slave_inverter
xslavefb qb slavefb vdd vss pfd_inverter
xkeepn slavefb clkb slave vss sg13_lv_nmos w=0.5u l=0.13u
xkeepp slavefb clk slave vdd sg13_lv_pmos w=0.5u l=0.13u

.ends pfd_flop

.subckt pfd_slave_inverter in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=4u l=0.13u
xn out in vss vss sg13_lv_nmos w=2u l=0.13u
.ends pfd_slave_inverter


* Complementary outputs, the pass gate standing in for the first inverter of the same-polarity path
.subckt pfd_output vdd vss in same opposite
xfirst in inb vdd vss pfd_inverter
xsame inb same vdd vss pfd_inverter
xpassn in vdd inpass vss sg13_lv_nmos w=0.5u l=0.13u
xpassp in vss inpass vdd sg13_lv_pmos w=1u l=0.13u
xopposite inpass opposite vdd vss pfd_inverter
.ends pfd_output
