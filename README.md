# Gyrex

Gyrex is an integer-N charge-pump PLL for the clock spine of a memory PHY on the SG13G2 1.2 V process. It turns a
50 MHz reference into 800, 900 or 1000 MHz (N = 16, 18, 20) with a three-stage current-starved ring oscillator
whose 3-bit cap_cmim band bank is chosen at start-up, so that the control voltage alone follows temperature from
-40 to 125 C. Every analog block is a hand-written transistor subcircuit on the kit's sg13_lv devices, rppd and
cap_cmim. The control logic is synthesisable SystemVerilog, and the loop model is Python fitted from transistor
runs of the blocks at each corner.

```
 ref 50 MHz --> pfd --up/dn--> charge_pump --vctrl--+--> ring_control --pbias/nbias--> ring_core --> clock_buffer --> clk_out, 150 fF
                 ^                 ^                 |                                    ^ band[2:0]         | tap
                 |            vmid, preset      loop_filter --vcap--> window_comparator    |                   +--> prescaler (/2) --> divider (/8, /9, /10) --+
                 +-------------------------------------------------------------------------------------------------------------------------------------------- fb
 bias feeds every block.   gyrex_control (rtl/) sets enable, preset, divider_reset, band and ratio, and reads fb and the window flags.
```

## Results

The osc, buffer, model, logic and reset figures below come from one clean-clone run of `bash .ci/run` on commit
4fe0cf4, which ran `signoff run signoff/gyrex.toml` whole. That run failed lock_every_corner: at slow the
loop bench started from vmid on a band 3% off 1 GHz and read 136 ps, and at fast its model comparison refused an
early first fb edge. Both are fixed in the loop bench since (doc/failures.md, Loop bench start), and the loop rows
below come from `signoff sim signoff/gyrex.toml loop --corner CORNER` at each corner on commit 2ae0047,
with model_error_pct and offset_ps computed by the final loop bench's code from those runs' saved waveforms and
fits. Transistor figures are schematic figures, since no block is drawn yet. Model figures come from the loop model,
fitted in the same run from schematic block runs at the same corner.

| Row | Limit | Typical | Slow | Fast | Source, run |
|---|---|---|---|---|---|
| range_low, slowest band at 0.2 vdd | at most 800 MHz | 435.7 | 384.8 | 495.8 | schematic, osc bench |
| range_high, fastest band at 0.8 vdd | at least 1000 MHz | 1743.9 | 1379.6 | 2146.7 | schematic, osc bench |
| band_overlap | at least 3% | 72.3 | 47.3 | 98.9 | schematic, osc bench |
| duty_cycle, worst of 10 mismatch samples | 47 to 53% | 49.0 | 51.6 | 48.3 | schematic, buffer bench |
| lock_typical and lock_every_corner, edge error at N = 20 | at most 50 ps | 13.58 | 17.78 | 7.11 | schematic, loop bench |
| static offset of the edge error (fb after ref) | none | -7.5 | -7.4 | -7.1 | schematic, loop bench |
| model_agreement, phase-step response | at most 20% | 11.4 | 53.7 | 27.4 | model against schematic, loop bench |
| reference_spur (judged at slow) | at most -35 dBc | -64.4 | -64.7 | -73.0 | schematic, loop bench |
| analog_power at 1.0 GHz (judged at typical) | at most 14 mW | 2.01 | 1.71 | 2.36 | schematic, loop bench |
| bandwidth_low, least over N and the outer window | at least 1.2 MHz | 1.99 | 1.23 | 2.68 | model, model bench |
| bandwidth_high, greatest over N and the outer window | at most 5 MHz | 3.91 | 3.03 | 4.76 | model, model bench |
| phase_margin, least, sampled loop | at least 50 deg | 57.9 | 59.4 | 57.0 | model, model bench |
| lock_time from enable, search included, longest over N | at most 10 us | 4.64 | 4.64 | 4.56 | model and RTL, model bench |
| drift_slips, 10 C/ms ramps to -40 and 125 C (judged at slow and fast) | 0 | 0 | 0 | 0 | model, model bench |
| drift_window, least margin inside the outer window | at least 0 mV | 308.9 | 291.0 | 306.5 | model, model bench |
| loop run length | 75,000 steps | 77,335 | 76,186 | 78,654 | loop bench |

The logic rows run once, at typical: the cocotb bench around the time-step model reports 0 failed
checks (logic_bench), and the Icarus reset test 0 unknown outputs (logic_reset). Jitter,
the OpenROAD flow rows and everything else still open are listed in signoff/pending, which `make test` prints.

The closed loop locks on transistors at every corner from a preset band and control voltage with a phase error.
The time-step model started the same way follows it within the 20% row at typical, but not yet at slow and fast,
where the fit's lock point sits a few mV from the transistors' and the transistor run keeps a slow tail that the
model lacks, so model_agreement stays on the open list. The plot below is the typical loop run with the model's trajectory laid
over it. doc/datasheet.md has every block's figures against its budget,
doc/logic.md the control logic and its registers, doc/design_review.rst the review of the plan, doc/crossings.md
the crossing corners, and doc/failures.md the design failures met so far.

![lock](doc/lock_typical.png) ![tuning](doc/tuning_typical.png)

## Set-up and use

The project needs these tools on the machine: ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under
`$PDK_ROOT`, Icarus Verilog, Yosys with its built-in read_slang, Python 3.11, GNU make, and `signoff`, the
project's sign-off tool. signoff runs every bench at the typical, slow and fast corners and holds each figure to
the specification. Its last line is the verdict, and only `SIGNOFF PASS` means signed off: `SIGNOFF OPEN` means
that everything failing is on the open list in signoff/pending.

Two commands do all the set-up and the work (each makes the Python environment in `.venv` first):

| Command | What it does |
|---|---|
| `make loop` | the main job: the closed loop on transistors at typical with its model fit, printing its figures (about 30 minutes on one core) |
| `make test` | synthesis of each logic module with no latch, the unit tests, `signoff run` whole on each configuration in signoff/, and the open list |

`make bench-NAME` runs one bench at typical (`CORNER=slow` for another corner), with NAME one of osc, buffer,
loop, model, logic, reset, bias, pfd, pump, offset, ring, prescaler, divider and comparator. `make plots` redraws
the two plots from the last typical runs of osc and loop, and `python3 doc/plots.py FOLDER` from a signoff run's
spec folder. `make crossings` runs every bench at the four crossing corners of sweeps/crossings.toml, outside CI.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block, and the top level gyrex_analog.spice |
| benches/ | the ngspice benches of the blocks and the Icarus reset bench |
| rtl/ | the control logic |
| model/ | block fits, sampled and time-step loop models, the model, loop and logic benches, measurements |
| signoff/ | the configurations, the locked specification limits and the open list |
| sweeps/ | the crossings configuration |
| tests/ | unit tests, test inputs (tests/cases/) and planted faults (tests/faults/) |
| doc/ | datasheet, logic, design review, crossings, design failures and plots |
| dev/ | the development bench that closes the loop on behavioural blocks (not part of the product) |
