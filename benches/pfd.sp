Gyrex phase-frequency detector bench

* the charge pump's switch drive as seen from the detector, same sizes as in the pump
.subckt bench_nand2_up out a b vdd vss
xpa out a vdd vdd sg13_lv_pmos w=0.35u l=0.13u
xpb out b vdd vdd sg13_lv_pmos w=0.35u l=0.13u
xna out a mid vss sg13_lv_nmos w=2u l=0.13u
xnb mid b vss vss sg13_lv_nmos w=2u l=0.13u
.ends bench_nand2_up

.subckt bench_nor2_up out a b vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=1u l=0.13u
xpb out b mid vdd sg13_lv_pmos w=1u l=0.13u
xna out a vss vss sg13_lv_nmos w=1u l=0.13u
xnb out b vss vss sg13_lv_nmos w=1u l=0.13u
.ends bench_nor2_up

.subckt bench_nor2_down out a b vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=4u l=0.13u
xpb out b mid vdd sg13_lv_pmos w=4u l=0.13u
xna out a vss vss sg13_lv_nmos w=0.5u l=0.13u
xnb out b vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends bench_nor2_down

.subckt bench_nand2_down out a b vdd vss
xpa out a vdd vdd sg13_lv_pmos w=2u l=0.13u
xpb out b vdd vdd sg13_lv_pmos w=2u l=0.13u
xna out a mid vss sg13_lv_nmos w=0.6u l=0.13u
xnb mid b vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends bench_nand2_down

.subckt pump_input_load vdd up upb dn dnb
xupon up_on up vdd vdd 0 bench_nand2_up
xupoff up_off upb 0 vdd 0 bench_nor2_up
xdownon down_on dnb 0 vdd 0 bench_nor2_down
xdownoff down_off dn vdd vdd 0 bench_nand2_down
xpon 0 up_on 0 vdd sg13_lv_pmos w=4u l=0.13u
xpoff 0 up_off 0 vdd sg13_lv_pmos w=4u l=0.13u
xnon 0 down_on 0 0 sg13_lv_nmos w=2u l=0.13u
xnoff 0 down_off 0 0 sg13_lv_nmos w=2u l=0.13u
.ends pump_input_load

* one detector driven through inverters and loaded as in the loop
.subckt bench_case refsource fbsource up upb dn dnb vdd
xpref ref refsource vdd vdd sg13_lv_pmos w=2u l=0.13u
xnref ref refsource 0 0 sg13_lv_nmos w=1u l=0.13u
xpfb fb fbsource vdd vdd sg13_lv_pmos w=2u l=0.13u
xnfb fb fbsource 0 0 sg13_lv_nmos w=1u l=0.13u
xwref ref 0 cparasitic c=10f
xwfb fb 0 cparasitic c=10f
xpfd vdd 0 ref fb up upb dn dnb pfd
xwup up 0 cparasitic c=4f
xwupb upb 0 cparasitic c=4f
xwdn dn 0 cparasitic c=4f
xwdnb dnb 0 cparasitic c=4f
xload vdd up upb dn dnb pump_input_load
.ends bench_case

vsupply vdd 0 {vdd}

* phase offsets of fb after ref, inverted at the drivers
vref refsource 0 pulse({vdd} 0 10n 30p 30p 10n 20n)
vfbm20 fbm20 0 pulse({vdd} 0 {10n-20p} 30p 30p 10n 20n)
vfbm5 fbm5 0 pulse({vdd} 0 {10n-5p} 30p 30p 10n 20n)
vfbp5 fbp5 0 pulse({vdd} 0 {10n+5p} 30p 30p 10n 20n)
vfbp20 fbp20 0 pulse({vdd} 0 {10n+20p} 30p 30p 10n 20n)

* fb at 0.1 and 2 times the reference
vfbslow fbslow 0 pulse({vdd} 0 13n 30p 30p 100n 200n)
vfbfast fbfast 0 pulse({vdd} 0 13n 30p 30p 5n 10n)

xaligned refsource refsource up0 upb0 dn0 dnb0 vdd bench_case
xm20 refsource fbm20 upm20 upbm20 dnm20 dnbm20 vdd bench_case
xm5 refsource fbm5 upm5 upbm5 dnm5 dnbm5 vdd bench_case
xp5 refsource fbp5 upp5 upbp5 dnp5 dnbp5 vdd bench_case
xp20 refsource fbp20 upp20 upbp20 dnp20 dnbp20 vdd bench_case
xslow refsource fbslow upslow upbslow dnslow dnbslow vdd bench_case
xfast refsource fbfast upfast upbfast dnfast dnbfast vdd bench_case

.option method=trap

.control
tran 5p 42n
let half = 0.5*v(vdd)[0]
foreach m ur0 uf0 dr0 df0 urm20 ufm20 drm20 dfm20 urm5 ufm5 drm5 dfm5 urp5 ufp5 drp5 dfp5 urp20 ufp20 drp20 dfp20 ubf0 dbf0 refr0
  let $m = -1
end

* pulse widths on the second reference edge
meas tran ur0 when v(up0)=half rise=1 td=25n
meas tran uf0 when v(up0)=half fall=1 td=25n
meas tran dr0 when v(dn0)=half rise=1 td=25n
meas tran df0 when v(dn0)=half fall=1 td=25n
meas tran urm20 when v(upm20)=half rise=1 td=25n
meas tran ufm20 when v(upm20)=half fall=1 td=25n
meas tran drm20 when v(dnm20)=half rise=1 td=25n
meas tran dfm20 when v(dnm20)=half fall=1 td=25n
meas tran urm5 when v(upm5)=half rise=1 td=25n
meas tran ufm5 when v(upm5)=half fall=1 td=25n
meas tran drm5 when v(dnm5)=half rise=1 td=25n
meas tran dfm5 when v(dnm5)=half fall=1 td=25n
meas tran urp5 when v(upp5)=half rise=1 td=25n
meas tran ufp5 when v(upp5)=half fall=1 td=25n
meas tran drp5 when v(dnp5)=half rise=1 td=25n
meas tran dfp5 when v(dnp5)=half fall=1 td=25n
meas tran urp20 when v(upp20)=half rise=1 td=25n
meas tran ufp20 when v(upp20)=half fall=1 td=25n
meas tran drp20 when v(dnp20)=half rise=1 td=25n
meas tran dfp20 when v(dnp20)=half fall=1 td=25n

* complementary outputs cross together
meas tran refr0 when v(xaligned.ref)=half rise=1 td=25n
meas tran ubf0 when v(upb0)=half fall=1 td=25n
meas tran dbf0 when v(dnb0)=half fall=1 td=25n

let failed = 0
foreach m ur0 uf0 dr0 df0 urm20 ufm20 drm20 dfm20 urm5 ufm5 drm5 dfm5 urp5 ufp5 drp5 dfp5 urp20 ufp20 drp20 dfp20 ubf0 dbf0 refr0
  if $m < 0
    echo "measure $m failed"
    let failed = 1
  end
end
if failed > 0
  quit 1
end

* reset pulse, the overlap of up and dn with aligned edges
let laterrise = ur0
if dr0 > ur0
  let laterrise = dr0
end
let earlierfall = uf0
if df0 < uf0
  let earlierfall = df0
end
let reset_ps = 1e12*(earlierfall - laterrise)
echo "reset_ps = $&reset_ps"
let up_width_ps = 1e12*(uf0 - ur0)
let dn_width_ps = 1e12*(df0 - dr0)
echo "up_width_ps = $&up_width_ps"
echo "dn_width_ps = $&dn_width_ps"
let up_skew_ps = 1e12*(ubf0 - ur0)
let dn_skew_ps = 1e12*(dbf0 - dr0)
echo "up_skew_ps = $&up_skew_ps"
let delay_ps = 1e12*(ur0 - refr0)
echo "delay_ps = $&delay_ps"
echo "dn_skew_ps = $&dn_skew_ps"

* net up minus dn width against the fb delay
let netm20 = 1e12*((ufm20 - urm20) - (dfm20 - drm20))
let netm5 = 1e12*((ufm5 - urm5) - (dfm5 - drm5))
let net0 = 1e12*((uf0 - ur0) - (df0 - dr0))
let netp5 = 1e12*((ufp5 - urp5) - (dfp5 - drp5))
let netp20 = 1e12*((ufp20 - urp20) - (dfp20 - drp20))
echo "net_m20_ps = $&netm20"
echo "net_m5_ps = $&netm5"
echo "net_0_ps = $&net0"
echo "net_p5_ps = $&netp5"
echo "net_p20_ps = $&netp20"
let slope_minus = (net0 - netm5)/5
let slope_plus = (netp5 - net0)/5
let slope_outer = (netp20 - netm20)/40
echo "slope_minus = $&slope_minus"
echo "slope_plus = $&slope_plus"
echo "slope_outer = $&slope_outer"
let gain_ok = 0
if slope_minus > 0.5 & slope_minus < 1.5 & slope_plus > 0.5 & slope_plus < 1.5
  if netm20 < netm5 & netp5 < netp20
    let gain_ok = 1
  end
end
echo "gain_ok = $&gain_ok"

* polarity with fb off frequency
tran 100p 230n
foreach m avg_up_slow avg_dn_slow avg_up_fast avg_dn_fast
  let $m = -1
end
meas tran avg_up_slow avg v(upslow) from=30n to=230n
meas tran avg_dn_slow avg v(dnslow) from=30n to=230n
meas tran avg_up_fast avg v(upfast) from=30n to=230n
meas tran avg_dn_fast avg v(dnfast) from=30n to=230n

foreach m avg_up_slow avg_dn_slow avg_up_fast avg_dn_fast
  if $m < 0
    echo "measure $m failed"
    quit 1
  end
end
let up_slow_pct = 100*avg_up_slow/v(vdd)[0]
let dn_slow_pct = 100*avg_dn_slow/v(vdd)[0]
let up_fast_pct = 100*avg_up_fast/v(vdd)[0]
let dn_fast_pct = 100*avg_dn_fast/v(vdd)[0]
echo "up_slow_pct = $&up_slow_pct"
echo "dn_slow_pct = $&dn_slow_pct"
echo "up_fast_pct = $&up_fast_pct"
echo "dn_fast_pct = $&dn_fast_pct"
let slow_ok = 0
if avg_up_slow > 10*avg_dn_slow
  let slow_ok = 1
end
let fast_ok = 0
if avg_dn_fast > 10*avg_up_fast
  let fast_ok = 1
end
echo "slow_ok = $&slow_ok"
echo "fast_ok = $&fast_ok"
.endc
.end
