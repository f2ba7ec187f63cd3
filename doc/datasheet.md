# Gyrex datasheet

Gyrex multiplies a 50 MHz reference by N = 16, 18 or 20 to give 800, 900 or 1000 MHz on a 150 fF clock spine.
All figures here are schematic figures: no block is drawn yet, so none is extracted, and none comes from the loop
model, which is not built yet. Each figure names the run that made it. `make bench-NAME` is
`signoff sim signoff/gyrex.toml NAME --corner typical`, and the corner figures come from the CI run of
`signoff run signoff/gyrex.toml`.

## Ports of the analog top level

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V, 5% either way |
| enable | in | starts bias, ring and comparators; low draws no current |
| ref | in | 50 MHz reference |
| preset | in | holds vctrl at vmid and steers both pump currents into the dummy branch |
| divider_reset | in | holds the divider loaded with fb low |
| band2, band1, band0 | in | band code, 0 fastest and 7 slowest |
| m3 to m0 | in | divide ratio M of the divider, 8, 9 or 10 (N = 2M) |
| clk_out | out | clock into the 150 fF spine |
| fb | out | divided clock, rising edges aligned to ref in lock |
| vctrl, vcap | analog | control voltage and the filter's R-C1 junction |
| outer_high, inner_high, inner_low, outer_low | out | window flags on vcap, sampled on the falling reference edge |

## Closed loop

The loop bench (model/loop.py) measures the ring at the corner, presets the band nearest 1 GHz at vmid, and
closes the loop at N = 20 from a phase error for 1.5 us (the first fb edges land about 2 ns after the reference
edges at typical). Figures from the CI run of signoff:

| Corner | Band | Ring at vmid | Gain | Edge error, last 10 cycles | Spur | Power | Steps |
|---|---|---|---|---|---|---|---|
| typical | 4 | 998.5 MHz | 0.823 /V | 28.9 ps | -70.3 dBc | 2.05 mW | 77,350 |
| slow | 2 | 1009.0 MHz | 0.629 /V | 35.8 ps | -71.2 dBc | 1.76 mW | 76,190 |
| fast | 6 | 1034.5 MHz | 1.010 /V | 24.2 ps | -65.6 dBc | 2.38 mW | 78,667 |

The prescaler counted exactly 100 edges over the last ten reference cycles at every corner. The lock transient at
typical is in doc/lock_typical.png, drawn by doc/plots.py from the typical run of this CI run.

Duty cycle at the loaded buffer over 10 mismatch samples (buffer bench, CI run): 48.8 to 50.6% at typical, 49.8
to 51.5% at slow and 48.3 to 50.4% at fast.

## Oscillator

At typical the ring covers 485 MHz (code 7, vctrl at 0.2 vdd) to 1889 MHz (code 0, vctrl at 0.8 vdd), and
adjacent bands overlap by at least 67.6% over the outer window (make bench-osc). Code 4 sits nearest 1 GHz at mid
vctrl (984 MHz), with a gain of 0.82 per volt, a drift of 440 ppm/K at fixed vctrl and 1.06 mW in ring_core and
ring_control. The tuning curves are in doc/tuning_typical.png.

## Blocks at typical against their budgets

| Block | Figure | Value | Budget | Run |
|---|---|---|---|---|
| bias | start-up from enable | 0.175 us | 1 us | make bench-bias |
| bias | output current when disabled | 1.7 nA | none | make bench-bias |
| bias | ipump, iring, iamp, icomp | 25.06, 50.03, 5.04, 10.09 uA | 25, 50, 5, 10 | make bench-bias |
| bias | ipump times the filter's R | 0.351 V | within 5% of typical | make bench-bias |
| bias | iring temperature coefficient | +7 ppm/K | set for the ring drift | make bench-bias |
| pfd | reset pulse | 197.5 ps | 150 to 250 ps | make bench-pfd |
| pfd | net pulse at -5, 0, +5 ps | -6.8, -0.5, +5.6 ps | no dead zone | make bench-pfd |
| pfd | right sign at fb = 0.1 and 2 fref | yes, yes | works | make bench-pfd |
| charge_pump | up/down mismatch over the outer window | 0.99% | 5% | make bench-pump |
| charge_pump | Icp | 25.16 uA | 25 uA | make bench-pump |
| charge_pump | replica error, inner and outer window | 1.6, 2.9 mV | 10, 50 mV | make bench-pump |
| charge_pump | vctrl off vmid during preset with up pulses | 0.002 mV | none | make bench-pump |
| ring_control, ring_core | gain g at mid vctrl, code 4 | 0.82 per volt | 0.8 | make bench-osc |
| ring_control, ring_core | range over codes at mid vctrl, largest step | 1.99, 13.7% | 1.9, 15% | make bench-osc |
| ring_core | 20-80% edge over period | 0.185 | 0.25 | make bench-ring |
| ring_core | amplitude-error lifetime over period | 0.121 | 0.3 | make bench-ring |
| ring_core | period-versus-amplitude slope | 1.76 ps/mV | none | make bench-ring |
| prescaler | highest counting frequency | 6.76 GHz | ring's highest plus 20% (2.9 GHz at fast) | make bench-prescaler |
| divider | highest counting frequency, M = 8, 9, 10 | 2.85 GHz | prescaler's highest plus 20% | make bench-divider |
| divider | clock to out | 172 ps | none | make bench-divider |

The ring's highest reachable frequency is 2.45 GHz at fast (code 0, vctrl at vdd), from a development run that is not
among the benches, so the prescaler needs 2.9 GHz and the divider 1.5 GHz.

## Not yet met or not yet measured

signoff/pending lists every open row with its reason. Among the block budgets, the PFD's reset pulse runs long at
the slow corner, the ring's gain spreads from 0.63 per volt at slow to 1.01 at fast, and the loop run takes longer
than its 15-minute target.
