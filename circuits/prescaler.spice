* TSPC divide-by-2

.subckt prescaler vdd vss clk out

* Near-minimum widths still count past 4 GHz at the slow corner, so the clock tap sees only 2.3 um of gate.

* input p-latch, transparent while clk is low
xp1 stack1 qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp2 first clk stack1 vdd sg13_lv_pmos w=0.6u l=0.13u
xn1 first qb vss vss sg13_lv_nmos w=0.3u l=0.13u

* precharged stage, evaluates while clk is high
xp3 second clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xn2 second first stack2 vss sg13_lv_nmos w=0.6u l=0.13u
xn3 stack2 clk vss vss sg13_lv_nmos w=0.6u l=0.13u

* output n-latch; qb feeds back as data, so each rising clk toggles it
xp4 qb second vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xn4 qb clk stack3 vss sg13_lv_nmos w=0.6u l=0.13u
xn5 stack3 second vss vss sg13_lv_nmos w=0.6u l=0.13u

* buffer into the divider clock input; qb is dynamic while clk is low, so it drives one small inverter
xp6 out qb vdd vdd sg13_lv_pmos w=1u l=0.13u
xn6 out qb vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends prescaler
