# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures are schematic unless stated.

## bias

- Reference cascodes fell into triode at 125 C with one shared cascode bias, which put ipump times R 3.4% and
  iring 3% high at fast and hot. Each line now biases its own cascodes with a replica finger over an rppd drop,
  and the bottom fingers are strong-inversion 0.5u/4u devices.
- The PMOS-input amplifiers had 9 mV (pump) and 17 mV (CTAT) of systematic offset from unequal load Vds. The pump
  amplifier now has NMOS inputs with PMOS loads at the pass device's current density, and the CTAT cell is a
  follower loop.
- The pump amplifier had 37 degrees of phase margin because a 40 um2 input pair loaded pump_sense. The inputs are
  now 4 um2 at half the tail current, with a 0.5 pF and 10 kOhm zero.
- In the bench, trapezoidal ringing on the large gates read as 2.7 uA of off current after disable. The bench uses
  xmu=0.49 and averages the off current.

## ring_core and ring_control

- Switching inverters at twice the minimum length topped out near 1.8 GHz unstarved at typical, too slow for light
  starving. The switching devices are at minimum length and the starving devices at twice the minimum.
- A single degenerated tuning NMOS drifted +800 ppm/K at fixed iring through its Vgs. The tuning part is now a
  degenerated pair referenced to vdd/2, whose even split at mid vctrl does not depend on Vgs.
- The tuning NMOS ran out of headroom above 0.7 vdd into a 4u/0.5u PMOS diode. The diode is now 32u/0.26u and the
  input device wider.
- Disabling ring_control pulled the bias's iring sink to 0 V, and its 5 ns recovery skewed the measured
  frequencies. The osc bench keeps the control enabled and releases only the core's hold.
- While disabled, the dummy inputs sat at mid-rail and drew 10 to 20 uA. Node a is now held high and node b low.
- The ratio of band capacitance to node capacitance moved about 1.2 times over the corners, which left almost no
  room between a range of 1.9 and a 15% step. A fixed 10 fF cap_cmim per node and small switches fixed the three
  corners; the fast and hot crossing at 1.14 V still reads a range of 1.88.
- At fast the rising edge took 0.25 of the period. The PMOS starving devices are now 7 times the pbias diode.
