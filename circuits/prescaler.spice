* TSPC divide-by-2

.subckt prescaler vdd vss clk out

* Near-minimum widths still count past 4 GHz at the slow corner, so the clock tap sees only 2.3 um of gate.

* input p-latch, transparent while clk is low
xp1 stack1 qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ two in series, twice the NMOS
xp2 first clk stack1 vdd sg13_lv_pmos w=0.6u l=0.13u $ as xp1
xn1 first qb vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum

* precharged stage, evaluates while clk is high
xp3 second clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ precharges within half a period at 4 GHz
xn2 second first stack2 vss sg13_lv_nmos w=0.6u l=0.13u $ two in series, evaluates within half a period
xn3 stack2 clk vss vss sg13_lv_nmos w=0.6u l=0.13u $ as xn2

* output n-latch; qb feeds back as data, so each rising clk toggles it
xp4 qb second vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ drives qb's gates and the keeper
xn4 qb clk stack3 vss sg13_lv_nmos w=0.6u l=0.13u $ two in series
xn5 stack3 second vss vss sg13_lv_nmos w=0.6u l=0.13u $ as xn4

* keeper on qb from out
* With clk stopped low, as the tap stops in power-down, xp4 and xn4 are both off and qb would float: at fast
* devices and 125 C leakage lifted it from ground to 1 V within 1.2 us, flipping out and drawing 19.6 uA through
* the half-on gates behind it. Long and narrow, so that xp4 and the xn4 stack override it within a few percent of
* their current while clk runs.
xkeep_p qb out vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ about a twentieth of the xn4 stack's current
xkeep_n qb out vss vss sg13_lv_nmos w=0.15u l=0.8u $ about a tenth of xp4's current

* buffer into the divider clock input; it also drives the keeper
xp6 out qb vdd vdd sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
xn6 out qb vss vss sg13_lv_nmos w=0.5u l=0.13u $ one small inverter and the keeper's 0.2 um2 of gate

.ends prescaler
