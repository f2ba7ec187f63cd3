* Gyrex loop filter

.subckt loop_filter vctrl vss vcap

* series resistor, 14.3 kOhm
xr vctrl vcap vss rppd w=1u l=55.44u b=0 $ centres the least (slow) and greatest (fast) loop bandwidth between 1.2 and 5 MHz

* integrating capacitor, 24 pF in eight plates
xc1a vcap vss cap_cmim w=44.67u l=44.67u
xc1b vcap vss cap_cmim w=44.67u l=44.67u
xc1c vcap vss cap_cmim w=44.67u l=44.67u
xc1d vcap vss cap_cmim w=44.67u l=44.67u
xc1e vcap vss cap_cmim w=44.67u l=44.67u
xc1f vcap vss cap_cmim w=44.67u l=44.67u
xc1g vcap vss cap_cmim w=44.67u l=44.67u
xc1h vcap vss cap_cmim w=44.67u l=44.67u

* ripple capacitor, 1.2 pF
xc2 vctrl vss cap_cmim w=28.23u l=28.23u

.ends loop_filter
