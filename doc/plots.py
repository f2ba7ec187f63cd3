"""Makes the datasheet's plots from the typical runs of the osc and loop benches.

Run `make bench-osc loop` first; `make plots` then writes doc/tuning_typical.png and doc/lock_typical.png.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import loop  # noqa: E402
from model import measure  # noqa: E402
from model.parameters import LoopFit  # noqa: E402
from benches.spice import read_columns  # noqa: E402

# runs of `make bench-osc` and `make loop` unless a signoff run's spec folder is given
RUNS = ROOT / "build" / "signoff"
OSC_LOG = RUNS / "gyrex.sim.osc" / "spec" / "osc" / "typical" / "run.log"
LOOP_FOLDER = RUNS / "gyrex.sim.loop" / "spec" / "loop" / "typical"


def tuning_curves():
    text = OSC_LOG.read_text()
    values = {}
    for point, code, mhz in re.findall(r"f_(low|mid|high)_(\d)_mhz = ([-+.\deE]+)", text):
        values[(point, int(code))] = float(mhz)
    if len(values) != 24:
        raise SystemExit(f"{OSC_LOG} holds {len(values)} of 24 tuning points; run make bench-osc")
    vdd = 1.2
    fractions = {"low": 0.2, "mid": 0.5, "high": 0.8}
    figure, axes = plt.subplots(figsize=(5.5, 3.8), dpi=100)
    for code in range(8):
        volts = [fractions[point] * vdd for point in ("low", "mid", "high")]
        axes.plot(volts, [values[(point, code)] for point in ("low", "mid", "high")], "o-", label=f"code {code}")
    axes.axhspan(800, 1000, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("ring frequency (MHz)")
    axes.set_title("Tuning curves, typical, extracted ring (osc bench)")
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "tuning_typical.png")


def lock_transient():
    waves = read_columns(LOOP_FOLDER / "loop.dat", ["time", "v(vctrl)", "v(vcap)", "v(ref)", "v(fb)"])
    time = waves["time"]
    edges, errors = measure.edge_errors(time, waves["v(ref)"], waves["v(fb)"], 1.2)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 4.6), dpi=100, sharex=True)
    upper.plot(time * 1e6, waves["v(vctrl)"], lw=0.8)
    upper.set_ylabel("vctrl (V)")
    upper.set_title(f"Lock near 1 GHz and a {loop.PHASE_STEP * 1e9:.1f} ns phase step, N = 20, typical, "
                    "extracted ring", fontsize=9)
    lower.plot(edges * 1e6, errors * 1e12, ".-", ms=3, lw=0.8, label="transistors")
    fit_file = LOOP_FOLDER / "fit" / "fit.json"
    if fit_file.exists():
        fit = LoopFit.load(fit_file)
        code = fit.ring_codes[0]
        references = measure.crossings(time, waves["v(ref)"], 0.6)
        origin = references[loop.STEP_EDGE]
        first = loop.edge_index(edges, origin, "stretched period's first")
        cycles = int(np.ceil((edges[-1] - origin) * fit.reference_hz)) + 1
        model_times, model_errors = loop.model_trajectory(fit, code, np.interp(origin, time, waves["v(vctrl)"]),
                                                          np.interp(origin, time, waves["v(vcap)"]),
                                                          errors[first], cycles)
        lower.plot((model_times + origin) * 1e6, np.array(model_errors, dtype=float) * 1e12, lw=0.8,
                   label="time-step model from the step")
        lower.legend(fontsize=7)
    lower.set_ylabel("fb - ref edge (ps)")
    lower.set_xlabel("time (us)")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "lock_typical.png")


if __name__ == "__main__":
    if len(sys.argv) > 1:
        spec = Path(sys.argv[1]).resolve()
        OSC_LOG = spec / "osc" / "typical" / "run.log"
        LOOP_FOLDER = spec / "loop" / "typical"
    tuning_curves()
    lock_transient()
