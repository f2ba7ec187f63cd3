import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "ring_fmax.sp"


def control_block():
    text = BENCH.read_text()
    match = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    if match is None:
        raise ValueError(f"no .control block in {BENCH}")
    return match.group(0)


def run(tmp_path, source):
    """The bench's own measurement on a known ring_out, in place of the ring."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("measurement of the fmax bench\n"
                    "vsupply vdd 0 1.2\n"
                    "vground vss 0 0\n"
                    f"vout ring_out 0 {source}\n"
                    "rload ring_out vss 1meg\n"
                    f"{control_block()}\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(fmax_mhz) = (\S+)$", result.stdout, re.M))
    return result.returncode, {name: float(value) for name, value in figures.items()}


def test_known_clock(tmp_path):
    status, figures = run(tmp_path, "pulse(0 1.2 0.1n 20p 20p 380p 800p)")
    assert status == 0
    assert figures["fmax_mhz"] == pytest.approx(1250.0, rel=0.01)


def test_slower_clock_than_the_first_guess(tmp_path):
    status, figures = run(tmp_path, "pulse(0 1.2 0.1n 30p 30p 1.47n 3n)")
    assert status == 0
    assert figures["fmax_mhz"] == pytest.approx(333.3, rel=0.01)


def test_stopped_ring_fails(tmp_path):
    status, figures = run(tmp_path, "dc 0")
    assert status != 0
    assert "fmax_mhz" not in figures
