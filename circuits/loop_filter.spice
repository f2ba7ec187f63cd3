* Gyrex loop filter

.subckt loop_filter vctrl vss vcap

* series resistor, 14.7 kOhm
xr vctrl vcap vss rppd w=1u l=56.95u b=0 $ 5% over the first cut, which centres the loop bandwidth between the corners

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
