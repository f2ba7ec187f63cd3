Gyrex ring kick, amplitude-error lifetime and edge time

.option method=trap klu
.param code_ref=3 code_pos=3 code_neg=3
* 4 fC over 20 ps, timed past the end of every search run
.param kick_time=1 kick_current=200u

* one ring with its own bias, control and loads
.subckt kick_ring vdd vss out code=3
venable enable vss {vdd}
vband2 band2 vss {vdd*floor(code/4)}
vband1 band1 vss {vdd*(floor(code/2)-2*floor(code/4))}
vband0 band0 vss {vdd*(code-2*floor(code/2))}

xbias vdd vss enable ipump iring iamp icomp bias
xcontrol vdd vss enable iring vctrl pbias nbias ring_control
xring vdd vss enable pbias nbias band2 band1 band0 out ring_core

* vctrl at mid through the filter resistor
vmid mid vss {vdd/2}
xrtune mid vctrl vss rppd w=1u l=54.24u b=0
xctune vctrl vss cap_cmim w=28.23u l=28.23u

* other bias outputs into their consumers' diodes
xpump_diode ipump ipump vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xamp_diode iamp iamp vdd vdd sg13_lv_pmos w=1u l=1u
xcomp_diode icomp icomp vdd vdd sg13_lv_pmos w=2u l=1u

* clock buffer's first two stages
xfirst_n first out vss vss sg13_lv_nmos w=1u l=0.13u
xfirst_p first out vdd vdd sg13_lv_pmos w=2u l=0.13u
xsecond_n second first vss vss sg13_lv_nmos w=3u l=0.13u
xsecond_p second first vdd vdd sg13_lv_pmos w=6u l=0.13u

* estimated wire loads as at the top level
xw_out out vss cparasitic c=5f
xw_second second vss cparasitic c=15f
xw_pbias pbias vss cparasitic c=10f
xw_nbias nbias vss cparasitic c=10f
xw_vctrl vctrl vss cparasitic c=20f
xw_iring iring vss cparasitic c=20f
.ends kick_ring

* reference copy and two copies kicked with opposite charge
vsupply vdd 0 {vdd}
xref vdd 0 out_ref kick_ring code={code_ref}
xpos vdd 0 out_pos kick_ring code={code_pos}
xneg vdd 0 out_neg kick_ring code={code_neg}
ipos 0 out_pos pulse(0 {kick_current} {kick_time} 5p 5p 15p 1)
ineg out_neg 0 pulse(0 {kick_current} {kick_time} 5p 5p 15p 1)

* start every copy at the same point of its cycle
.ic v(out_ref)=0 v(out_pos)=0 v(out_neg)=0

.save v(out_ref) v(xref.xring.a) v(xref.xring.b)
.save v(out_pos) v(xpos.xring.a) v(xpos.xring.b)
.save v(out_neg) v(xneg.xring.a) v(xneg.xring.b)

.control
set wr_singlescale
set wr_vecnames
let half = @vsupply[dc]/2
let charge = 20p*@ipos[pulse][1]
set supply = "$&@vsupply[dc]"
set charge = "$&charge"

* band search, three neighbouring codes at a time on the three copies
* The search steps at 10 ps, coarser than the kicked run, since it only picks the band and the kick time.
set low = 2
set tries = 0
set searching = 1
while $searching > 0
  let tries = $tries + 1
  set tries = "$&tries"
  let codes = vector(3) + $low
  let code0 = codes[0]
  let code1 = codes[1]
  let code2 = codes[2]
  alterparam code_ref = $&code0
  alterparam code_pos = $&code1
  alterparam code_neg = $&code2
  reset
  tran 10p 10n 0 10p

  let periods = vector(3)*0
  let peaks = vector(3)*0
  let k = 0
  foreach node out_ref out_pos out_neg
    let t4 = -1
    let t5 = -1
    let tl = -1
    meas tran t4 when v($node)=$&half rise=4 > /dev/null
    meas tran t5 when v($node)=$&half rise=5 > /dev/null
    meas tran tl when v($node)=$&half rise=last > /dev/null
    if t4 > 0 & t5 > t4 & tl > t5
      let cycles = floor((tl - t4)/(t5 - t4) + 0.5)
      let periods[k] = (tl - t4)/cycles
      let window = (time ge tl - periods[k]) & (time le tl)
      let top = vecmax(v($node)*window)
      let peaks[k] = vecmax(time*window*(v($node) ge top))
    end
    let k = k + 1
  end

  * nearest to 1 GHz, and a further search while the best is an end code on the wrong side
  let errors = abs(periods - 1n) + (periods eq 0)
  let pick = 0
  if errors[1] < errors[pick]
    let pick = 1
  end
  if errors[2] < errors[pick]
    let pick = 2
  end
  let bestcode = codes[pick]
  let bestperiod = periods[pick]
  let bestpeak = peaks[pick]
  set best = "$&bestcode"
  set period = "$&bestperiod"
  set peak = "$&bestpeak"
  let newlow = $low
  if pick eq 0 & periods[0] > 1n
    let newlow = max(0, $low - 2)
  end
  if pick eq 2 & periods[2] > 0 & periods[2] < 1n
    let newlow = min(5, $low + 2)
  end
  set searching = 0
  if $tries < 4 & newlow ne $low
    set low = "$&newlow"
    set searching = 1
  end
end
let period = $period
if period eq 0
  echo "no ring period found near band code $best"
  quit 1
end

* kick the ring node out at its peak, three periods on
let kick = $peak + 3*period - 12.5p
let ends = kick + 25p
let from = kick - 5*period
let stop = kick + 8*period
let step = period/200
set kick = "$&kick"
set ends = "$&ends"
alterparam code_ref = $best
alterparam code_pos = $best
alterparam code_neg = $best
alterparam kick_time = $kick
reset
tran $&step $&stop $&from $&step

wrdata kick.dat v(out_ref) v(xref.xring.a) v(xref.xring.b) v(out_pos) v(xpos.xring.a) v(xpos.xring.b) v(out_neg) v(xneg.xring.a) v(xneg.xring.b)
echo "band_code $best" > kick.txt
echo "kick_start $kick" >> kick.txt
echo "kick_end $ends" >> kick.txt
echo "kick_charge $charge" >> kick.txt
echo "supply $supply" >> kick.txt
.endc

.end
