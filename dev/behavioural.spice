* Gyrex behavioural blocks, for closing the loop during development only
* Same names and ports as the transistor blocks in circuits/. XSPICE delays are set explicitly.

.model gyrex_adc adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
.model gyrex_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 input_load=1f t_rise=30p t_fall=30p)

.subckt bias vdd vss enable ipump iring iamp icomp
bpump ipump vss i = 25u*u(v(enable)-0.6)
bring iring vss i = 50u*u(v(enable)-0.6)
bamp iamp vss i = 5u*u(v(enable)-0.6)
bcomp icomp vss i = 10u*u(v(enable)-0.6)
.ends bias

.subckt pfd vdd vss ref fb up upb dn dnb
aref [ref fb] [dref dfb] gyrex_adc
ahigh high gyrex_high
aup high dref null reset qup qupb gyrex_dff
adn high dfb null reset qdn qdnb gyrex_dff
areset [qup qdn] reset gyrex_and
aout [qup qupb qdn qdnb] [up upb dn dnb] gyrex_dac
.model gyrex_high d_pullup(load=1f)
.model gyrex_dff d_dff(clk_delay=60p set_delay=60p reset_delay=60p rise_delay=30p fall_delay=30p)
.model gyrex_and d_and(rise_delay=150p fall_delay=50p)
.ends pfd

.subckt charge_pump vdd vss ipump iamp up upb dn dnb preset vmid vctrl
rload vdd ipump 20k
rload_amp vdd iamp 100k
bpump vctrl vss i = 25u*(v(dn)-v(up))/1.2*(1-u(v(preset)-0.6))
spreset vctrl vmid preset vss gyrex_switch
.model gyrex_switch sw(vt=0.6 vh=0.05 ron=500 roff=1e12)
.ends charge_pump

.subckt loop_filter vctrl vss vcap
r1 vctrl vcap 14k
c1 vcap vss 24p
c2 vctrl vss 1.2p
.ends loop_filter

.subckt ring_control vdd vss enable iring vctrl pbias nbias
enbias nbias vss vctrl vss 1
rload vdd iring 10k
epbias pbias vss vctrl vss 1
.ends ring_control

* Frequency follows vctrl with g = 0.8 per volt about 0.6 V, and each code adds 10% of capacitance.
.subckt ring_core vdd vss enable pbias nbias band2 band1 band0 out
* The integrator is held at zero for the operating point.
cphase phase vss 1
rphase phase vss 1e15
bphase vss phase i = 1.3e9/(1+0.1*(4*u(v(band2)-0.6)+2*u(v(band1)-0.6)+u(v(band0)-0.6)))*(1+0.8*(v(nbias)-0.6))*u(v(enable)-0.6)*u(time-1e-12)
bout out vss v = 0.6+0.6*tanh(8*sin(2*pi*v(phase)))
.ends ring_core

.subckt clock_buffer vdd vss in tap drive out
etap tap vss in vss 1
eout out vss drive vss 1
.ends clock_buffer

.subckt prescaler vdd vss clk out
ain [clk] [dclk] gyrex_adc
adiv dclk dout gyrex_half
aout [dout] [out] gyrex_dac
.model gyrex_half d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=50p fall_delay=50p)
.ends prescaler

.subckt divider vdd vss clk reset m3 m2 m1 m0 out
ain [clk reset] [dclk dreset] gyrex_adc
arun dreset drun gyrex_not
agate [dclk drun] dgated gyrex_and2
adiv dgated dout gyrex_ten
.model gyrex_not d_inverter(rise_delay=10p fall_delay=10p)
.model gyrex_and2 d_and(rise_delay=10p fall_delay=10p)
aout [dout] [out] gyrex_dac
.model gyrex_ten d_fdiv(div_factor=10 high_cycles=5 i_count=0 rise_delay=80p fall_delay=80p)
.ends divider

.subckt window_comparator vdd vss enable icomp clk vcap vmid outer_high inner_high inner_low outer_low
rload vdd icomp 50k
emid mid vss vdd vss 0.5
rmid mid vmid 3k
bouter_high outer_high vss v = v(vdd)*u(v(vcap)-0.8*v(vdd))
binner_high inner_high vss v = v(vdd)*u(v(vcap)-0.65*v(vdd))
binner_low inner_low vss v = v(vdd)*u(0.35*v(vdd)-v(vcap))
bouter_low outer_low vss v = v(vdd)*u(0.2*v(vdd)-v(vcap))
.ends window_comparator
