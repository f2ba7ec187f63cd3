Gyrex charge pump bench

.subckt bench_inverter in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u
xn out in vss vss sg13_lv_nmos w=1u l=0.13u
.ends bench_inverter

vsupply vdd 0 {vdd}

* bias, with diode loads on the outputs this bench does not use
venable enable 0 {vdd}
xbias vdd 0 enable ipump iring iamp icomp bias
xbias2 vdd 0 enable ipump2 iring2 iamp2 icomp2 bias
xloadring iring iring vdd vdd sg13_lv_pmos w=8u l=1u
xloadcomp icomp icomp vdd vdd sg13_lv_pmos w=4u l=1u
xloadring2 iring2 iring2 vdd vdd sg13_lv_pmos w=8u l=1u
xloadcomp2 icomp2 icomp2 vdd vdd sg13_lv_pmos w=4u l=1u

* vmid ladder stand-in, 3 kOhm Thevenin like the comparator ladder
xladtop vdd vmid 0 rppd w=2u l=46.3u
xladbottom vmid 0 0 rppd w=2u l=46.3u
xladtop2 vdd vmid2 0 rppd w=2u l=46.3u
xladbottom2 vmid2 0 0 rppd w=2u l=46.3u

* static switch drive through inverters
vupin upin 0 0
vupbin upbin 0 {vdd}
vdnin dnin 0 0
vdnbin dnbin 0 {vdd}
vpresetin presetin 0 {vdd}
xdup upin upb vdd 0 bench_inverter
xdupb upbin up vdd 0 bench_inverter
xddn dnin dnb vdd 0 bench_inverter
xddnb dnbin dn vdd 0 bench_inverter
xdpreset presetin preset vdd 0 bench_inverter

* vctrl held by a source through 100 Ohm and 20 pF
vhold hold 0 0.6
xrhold vctrl hold 0 rppd w=4u l=1.5u
xchold vctrl 0 cap_cmim w=115u l=115u

xdut vdd 0 ipump iamp up upb dn dnb preset vmid vctrl charge_pump

* preset check, up pulses while preset is high, vctrl on the loop filter
vup2in up2in 0 pulse(0 {vdd} 5n 30p 30p 5n 20n)
vpreset2in preset2in 0 0
xdup2 up2in upb2 vdd 0 bench_inverter
xdupb2 upb2 up2 vdd 0 bench_inverter
xddn2 0 dnb2 vdd 0 bench_inverter
xddnb2 dnb2 dn2 vdd 0 bench_inverter
xdpreset2 preset2in preset2 vdd 0 bench_inverter
xdut2 vdd 0 ipump2 iamp2 up2 upb2 dn2 dnb2 preset2 vmid2 vctrl2 charge_pump
xfilter vctrl2 0 vcap2 loop_filter
.ic v(vctrl2)={0.45*vdd} v(vcap2)={0.45*vdd}

.option method=trap

.control
setplot const
let vd = 0
let fractions = vector(13)*0.05 + 0.2
let nf = length(fractions)
let iup = vector(13)*0
let idn = vector(13)*0
let rep = vector(13)*0
let worst = 0
let k = 0
op
let const.vd = v(vdd)

* four switch states at each vctrl point
while const.k < const.nf
  alter vhold dc = const.fractions[const.k]*const.vd
  let const.worst = 0

  alter vupin dc = 0
  alter vupbin dc = const.vd
  alter vdnin dc = 0
  alter vdnbin dc = const.vd
  op
  let err = abs(v(xdut.dummy) - v(vctrl))
  if err > const.worst
    let const.worst = err
  end

  alter vupin dc = const.vd
  alter vupbin dc = 0
  op
  let const.iup[const.k] = i(vhold)
  let err = abs(v(xdut.dummy) - v(vctrl))
  if err > const.worst
    let const.worst = err
  end

  alter vupin dc = 0
  alter vupbin dc = const.vd
  alter vdnin dc = const.vd
  alter vdnbin dc = 0
  op
  let const.idn[const.k] = -i(vhold)
  let err = abs(v(xdut.dummy) - v(vctrl))
  if err > const.worst
    let const.worst = err
  end

  alter vupin dc = const.vd
  alter vupbin dc = 0
  op
  let err = abs(v(xdut.dummy) - v(vctrl))
  if err > const.worst
    let const.worst = err
  end

  let const.rep[const.k] = const.worst
  let const.k = const.k + 1
end
setplot const

* up and down currents and replica error over vctrl
let mismatch = 200*abs(iup - idn)/(iup + idn)
let mismatch_pct = vecmax(mismatch)
let icp_ua = 0.5e6*(iup[6] + idn[6])
let inner = rep[3,9]
let replica_inner_mv = 1000*vecmax(inner)
let replica_outer_mv = 1000*vecmax(rep)
let k = 0
while k < nf
  let f = fractions[k]
  let a = iup[k]*1e6
  let b = idn[k]*1e6
  let c = rep[k]*1000
  let d = mismatch[k]
  echo "point vctrl/vdd $&f: iup $&a uA, idn $&b uA, mismatch $&d %, replica $&c mV"
  let k = k + 1
end
echo "mismatch_pct = $&mismatch_pct"
echo "icp_ua = $&icp_ua"
echo "replica_inner_mv = $&replica_inner_mv"
echo "replica_outer_mv = $&replica_outer_mv"

* preset holds vctrl at vmid with the pump steered away
tran 500p 4u
let vpreset = -1
meas tran vpreset avg v(vctrl2) from=3.8u to=4u
if vpreset < 0
  echo "measure vpreset failed"
  quit 1
end
let preset_err_mv = 1000*abs(vpreset - 0.5*const.vd)
echo "preset_err_mv = $&preset_err_mv"
.endc
.end
