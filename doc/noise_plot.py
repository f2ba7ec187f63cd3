"""Phase noise by source from a model bench run: python doc/noise_plot.py RUN_FOLDER OUTPUT.png"""

import json
import re
import sys
from pathlib import Path

import matplotlib

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model import noise  # noqa: E402

SHOWN_HZ = (1e4, 1e8)


def grouped(spectra):
    """Ring sources summed over the three nodes, by the group named before ' on '."""
    groups = {}
    for name, psd in spectra.items():
        group = name.split(" on ")[0]
        groups[group] = groups.get(group, 0) + np.asarray(psd, dtype=float)
    return groups


def draw(data, output, title):
    offsets = np.asarray(data["offsets"], dtype=float)
    frequency = data["frequency_hz"]
    shown = (offsets >= SHOWN_HZ[0]) & (offsets <= SHOWN_HZ[1])
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=80)
    groups = grouped(data["ring"])
    total = sum(groups.values())
    axes.semilogx(offsets[shown], noise.phase_noise_dbc(frequency, offsets[shown], total[shown]), color="0.6",
                  linewidth=4, label="free-running ring, total")
    for name, psd in sorted(groups.items(), key=lambda item: -item[1][shown].max()):
        axes.semilogx(offsets[shown], noise.phase_noise_dbc(frequency, offsets[shown], psd[shown]), label=name)
    loop = sum(np.asarray(psd, dtype=float) for psd in data["loop"].values())
    inside = shown & (offsets <= 25e6)
    locked = 10 * np.log10((2 * np.pi * frequency) ** 2 * loop[inside] / 2)
    axes.semilogx(offsets[inside], locked, "k--", label="locked at N = 20, all sources")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.text(0.99, 0.01, "drawn by doc/noise_plot.py from the model bench's noise runs", fontsize=6,
                ha="right", va="bottom", color="0.4")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python doc/noise_plot.py RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    folder, output = Path(argv[0]), Path(argv[1])
    source = folder / "noise" / "noise.json"
    if not source.exists():
        print(f"noise_plot: missing {source}", file=sys.stderr)
        return 1
    data = json.loads(source.read_text())
    corner = folder.name
    cells = folder / "cells.spice"
    if not cells.exists():
        print(f"noise_plot: missing {cells}", file=sys.stderr)
        return 1
    extracted = re.search(r"^\* ring_core, extracted", cells.read_text(), re.M)
    ring = "extracted ring core" if extracted else "schematic ring core"
    draw(data, output, f"Ring phase noise by source, {corner}, {ring}\n"
                       "estimate from simulated sensitivities and device noise")
    return 0


if __name__ == "__main__":
    sys.exit(main())
