# Phase noise and jitter

The ring's noise is estimated, never measured: ngspice has no periodic noise analysis and its devices are silent in
a transient. We follow the state-space view of "Phase Noise of Distributed Oscillators" (Li, Yildirim, Zhu and Ham,
IEEE Transactions on Microwave Theory and Techniques, 2010), sections III and IV, on the ring's simulated limit cycle.
Every figure below is an estimate from simulated sensitivities and device noise.

## Method

The model bench (benches/noise_runs.py, model/noise.py) runs the ring at the band and control voltage that the search
leaves at N = 20, with its real bias, control, buffer and prescaler load, and takes one settled cycle of the three
ring nodes. A charge q into node k moves the state by q/C_k along that node's axis. Its projection on the cycle's
velocity, in the metric of the node capacitances, is a timing error (the direct term). Its projection on the
outward normal is an amplitude error, which decays with the amplitude-error lifetime and adds delay through the
period-versus-amplitude slope as it goes (the amplitude-to-phase term). Both terms are summed over the cycle into a
diffusion rate c, in s^2/s, so that the variance of the ring's timing error grows as c t.

| Input | Run |
|---|---|
| limit cycle of out, a and b | transient of the running ring, 200 steps a cycle |
| node capacitance over the cycle | the ring core held at 32 points of the cycle, 1 GHz admittance of each node |
| device noise over the cycle | .noise of the held ring core at the same 32 points, every device's contribution |
| lifetime and period slope | two copies kicked by 4 fC, outward and inward, at a peak of out |
| impulse sensitivity (cross-check) | 12 kicks of 2 fC at spread phases, against a quiet copy |
| bias term | .noise of bias and ring_control, loaded by the ring core, to K_p v(pbias) + K_n v(nbias) |
| K_p and K_n | the running ring with 10 mV steps on pbias and nbias |
| pump noise | .noise of charge_pump with up and down on, weighted by the PFD's reset width over the period |

The bias term (design review case 14) covers noise that moves the ring's current and barely projects onto the
cycle's velocity. Flicker enters through the same projection with each device's PSD taken over offset frequency,
so it gives the 1/f^3 region. The ring's phase noise then passes the loop's high-pass shaping of the fitted
sampled model at N = 20. The pump's current noise and the filter resistor's 4kTR pass its low-pass shaping, and the
reference-side edges (prescaler, divider, PFD) add kT/C of their wire loads over the ring's slew. The jitter is
integrated from 10 kHz to 25 MHz.

## Checks

tests/test_noise.py reproduces the closed-form diffusion of a sinusoidal oscillator and of a triangle-wave
oscillator (section III-A), rejects a truncated or unsettled waveform, recovers a known decay from kicks, and checks
the bias term and the jitter integration against flat and falling spectra through known loops.

The walk bench (benches/walk.py) runs the ring with a white current injected into its output node, and a second time
into nbias, and fits the growth of the timing error's variance against the lag. The source is ngspice's trrandom with
the seed that signoff sets, sized at 1000 times the output node's own noise floor from .noise, because trnoise cannot
be seeded and the run must repeat. A run holds 300 cycles, so each slope carries about 18% of statistical spread
against the row's 30% window. `make walk-trnoise` runs the same bench once with trnoise.

## Results

The figures below are model-bench estimates on the extracted ring core with the other blocks as schematics, N = 20,
from `signoff sim signoff/gyrex.toml model --corner CORNER` on a9cb854 at typical and fast and on 9445211 at slow
(the same circuits; the slow run's noise decks use the default solver). They are estimates from simulated
sensitivities and device noise.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| band, control voltage at lock | 2, 0.594 V | 0, 0.519 V | 4, 0.623 V |
| ring core alone, white part at 1 MHz (dBc/Hz) | -98.1 | -95.6 | -100.0 |
| direct and amplitude-to-phase rates (1e-17 s^2/s) | 9.15 and 6.32 | 15.40 and 11.80 | 6.28 and 3.62 |
| bias term at 1 MHz (dBc/Hz) | -90.4 | -91.4 | -89.9 |
| K_p and K_n (MHz/V) | -1578 and 2641 | -1299 and 1916 | -1902 and 3209 |
| phase_noise_dbc, free-running ring at 1 MHz (stretch row -88 at typical) | -89.7 | -89.9 | -89.5 |
| jitter from the ring with bias and ring_control (ps) | 4.95 | 5.77 | 4.17 |
| jitter from the pump, filter resistor and reference side (ps) | 1.74, 1.64, 0.22 | 2.24, 2.09, 0.22 | 1.42, 1.48, 0.23 |
| jitter_ps, 10 kHz to 25 MHz (row at most 12 at slow, stretch 9) | 5.50 | 6.53 | 4.65 |
| lifetime and dT/dA | 111.3 ps, 1.64 ps/mV | 109.3 ps, 1.82 ps/mV | 113.1 ps, 1.44 ps/mV |
| kick ratio, impulse sensitivity over direct plus amplitude-to-phase | 0.43 | 0.36 | 0.53 |

![phase noise by source, slow](phase_noise_slow.png)

The plot is drawn from the model bench at slow in the clean-clone CI run on d126d76, whose filter resistor is
14.0 kOhm (14.7 above); that run's jitter_ps is 5.71, 6.78 and 4.73 ps at typical, slow and fast.

The bias term was -76 dBc/Hz on the first design, which gave 26 to 28 ps. ring_control now filters its fixed part
at 28 kHz, with a start pulse that shorts the filter until the bias has settled, and runs its mirrors at ten times
iring at the same current density (doc/failures.md, Bias noise). What is left is the flicker of the nbias and pbias
diodes and mirrors at the starving devices' 0.26 um and the tuning path's thermal noise, so the ring's phase noise
at slow is -89.9 dBc/Hz against the plan's ring budget of -92, while the jitter row holds with about half of its
12 ps. Longer starving devices in the ring core are the next step.

The kick ratio says that the kicked ring moves less than the direct and amplitude-to-phase terms predict. The
impulse sensitivity agrees with the direct term alone, and a kick's amplitude per charge is about 0.6 of q/C, most
likely because the charge shares into the starving devices' source nodes. The amplitude-to-phase term is therefore
pessimistic, by up to 4 dB of the ring core's own part. The walk bench agrees with the sum of both terms, within its
statistical spread, for noise injected at the output node.

## Walk bench

| Run | Node injection, measured over predicted | Bias injection, measured over predicted |
|---|---|---|
| `signoff sim signoff/gyrex.toml walk --corner typical` on 9445211 (extracted ring, seeded trrandom) | 0.924 | 1.147 |
| the same on 70df4f6 (extracted ring, before ring_control's noise changes) | 1.003 | 1.186 |
| the same on the schematic ring, three repeats | 1.048 | 1.185 |
| `make walk-trnoise` on the schematic ring, two runs | 1.019 and 0.594 (miss) | 0.899 and 1.209 |
| seeds 2 and 3 by hand on the schematic ring | 1.179 and 0.841 | 0.884 and 0.974 |

Over the five realizations on the schematic ring the node ratio averages 0.94 (standard deviation 0.22) and the
bias ratio 1.03 (0.15). The spread is statistical, and the miss of the unseeded run is listed in signoff/pending.
The trnoise target has not been run on the extracted ring.
