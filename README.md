# Gyrex

Gyrex is an integer-N charge-pump PLL for the clock spine of a memory PHY on the SG13G2 1.2 V process. It turns a
50 MHz reference into 800, 900 or 1000 MHz (N = 16, 18, 20) with a three-stage current-starved ring oscillator
whose 3-bit cap_cmim band bank is chosen at start-up, so that the control voltage alone follows temperature from
-40 to 125 C. Every analog block is a hand-written transistor subcircuit on the kit's sg13_lv devices, rppd and
cap_cmim.

```
 ref 50 MHz --> pfd --up/dn--> charge_pump --vctrl--+--> ring_control --pbias/nbias--> ring_core --> clock_buffer --> clk_out, 150 fF
                 ^                 ^                 |                                    ^ band[2:0]         | tap
                 |            vmid, preset      loop_filter --vcap--> window_comparator    |                   +--> prescaler (/2) --> divider (/8, /9, /10) --+
                 +-------------------------------------------------------------------------------------------------------------------------------------------- fb
 bias feeds every block.
```

## Results

Figures from the CI run of `signoff run signoff/gyrex.toml`, all on schematics (no block is drawn yet). The
jitter, bandwidth, lock-time and drift rows need the loop model, which is not built yet, and stand open in
signoff/pending.

| Row | Limit | Typical | Slow | Fast | Run |
|---|---|---|---|---|---|
| range_low, slowest band at 0.2 vdd | at most 800 MHz | 485 | 425 | 555 | osc bench |
| range_high, fastest band at 0.8 vdd | at least 1000 MHz | 1889 | 1484 | 2336 | osc bench |
| band_overlap | at least 3% | 67.6 | 43.6 | 92.8 | osc bench |
| duty_cycle, worst of 10 mismatch samples | 47 to 53% | 48.8 | 51.5 | 48.3 | buffer bench |
| lock_typical and lock_every_corner, edge error at N = 20 | at most 50 ps | 28.9 | 35.8 | 24.2 | loop bench |
| reference_spur | at most -35 dBc | -70.3 | -71.2 | -65.6 | loop bench |
| analog_power at 1.0 GHz | at most 14 mW | 2.05 | 1.76 | 2.38 | loop bench |
| loop run length | 75,000 steps | 77,350 | 76,190 | 78,667 | loop bench |

All figures are schematic figures from the CI run of `signoff run signoff/gyrex.toml` (osc and buffer are deck
benches, loop is model/loop.py). The spur row is judged at slow only and the power row at typical only; the
other corners are printed for reference. The ring's gain at the chosen band is 0.82 per volt at typical, 0.63 at
slow and 1.01 at fast.

The closed loop locks on transistors at every corner from a preset band and control voltage with a phase error;
the plot below is the typical run of the loop bench. doc/datasheet.md has every block's figures against its
budget, doc/design_review.rst the review of the plan, and doc/failures.md the design failures met so far.

![lock](doc/lock_typical.png) ![tuning](doc/tuning_typical.png)

## Set-up and use

The project needs these tools on the machine: ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3.11, GNU make, and `signoff`, the project's sign-off tool. signoff runs every bench at the
typical, slow and fast corners and holds each figure to the specification. Its last line is the verdict, and only
`SIGNOFF PASS` means signed off: `SIGNOFF OPEN` means that everything failing is on the open list in
signoff/pending.

Two commands do all the set-up and the work (each makes the Python environment in `.venv` first):

| Command | What it does |
|---|---|
| `make loop` | the main job: the closed loop on transistors at typical, printing its figures (about 22 minutes on one core) |
| `make test` | the unit tests, `signoff run signoff/gyrex.toml` whole, and the open list |

`make bench-NAME` runs one bench at typical (`CORNER=slow` for another corner), with NAME one of osc, buffer,
loop, bias, pfd, pump, ring, prescaler, divider and comparator. `make plots` redraws the two plots from the last
typical runs of osc and loop.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block, and the top level gyrex_analog.spice |
| benches/ | the ngspice benches of the blocks |
| model/ | the loop bench (model/loop.py), the measurements and the ring kick analysis |
| signoff/ | the configuration, the locked specification limits and the open list |
| tests/ | unit tests of the measurements |
| doc/ | datasheet, design review, design failures and plots |
| dev/ | the development bench that closes the loop on behavioural blocks (not part of the product) |
