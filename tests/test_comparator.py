from pathlib import Path

import numpy as np
import pytest

from benches import comparator
from benches.comparator import FLAGS, PERIOD, RAMPS, STOP, main, measure, ramp_levels, ramp_span, report

VDD = 1.2
EDGE = 50e-12
STEP = 0.1e-9
CASES = Path(__file__).parent / "cases"
HEADER = " time v(vcap) v(clk) v(outer_high) v(inner_high) v(inner_low) v(outer_low) i(vkick)"
FLAG_DELAY = 1.2e-9
KICK_WIDTH = 0.1e-9


def schedule(t):
    """vcap as the deck's source drives it, with no settling."""
    moments, levels = [0.0], [ramp_levels(0, VDD)[0]]
    for index in range(len(RAMPS)):
        start, end = ramp_span(index)
        low, high = ramp_levels(index, VDD)
        moments += [start - 60e-9, start, end]
        levels += [low, low, high]
    return np.interp(t, moments, levels)


def clock(t):
    """The reference, rising at 5 ns and falling at 15 ns in every 20 ns cycle."""
    phase = np.mod(t - 5e-9, PERIOD)
    return VDD * (np.clip(phase / EDGE, 0, 1) - np.clip((phase - PERIOD / 2) / EDGE, 0, 1))


def falling_edges():
    return np.arange(15e-9, STOP, PERIOD)


def flag(t, vcap, name, offset, swapped=False):
    """The flag as a clocked comparator with the given threshold offset sets it, FLAG_DELAY after each fall."""
    fraction, high_above = FLAGS[name]
    edges = falling_edges()
    above = np.interp(edges, t, vcap) > fraction * VDD + offset
    states = above if high_above != swapped else ~above
    value = np.full_like(t, VDD * (states[0]))
    for edge, before, after in zip(edges[1:], states[:-1], states[1:]):
        if after != before:
            value += (1 if after else -1) * VDD * np.clip((t - edge - FLAG_DELAY) / EDGE + 0.5, 0, 1)
    return value


def kick_current(t, vcap, kicks):
    """The 24 pF's charging current, plus after each falling edge a pulse of charge q out and, 1 ns later, back in.

    kicks maps a ramp index to its q; a swing of exactly q in every cycle is the known answer."""
    current = 24e-12 * np.gradient(vcap, t)
    for index, charge in kicks.items():
        start, end = ramp_span(index)
        for edge in falling_edges():
            if start <= edge < end:
                for sign, at in ((1, edge + 0.5e-9), (-1, edge + 1.5e-9)):
                    pulse = np.exp(-0.5 * ((t - at) / KICK_WIDTH) ** 2) / (KICK_WIDTH * np.sqrt(2 * np.pi))
                    current += sign * charge * pulse
    return current


def write_trace(folder, offsets=None, kicks=None, swapped=(), runts=(), name="comparator.dat"):
    offsets = offsets or {}
    t = np.arange(0, STOP + 5e-9, STEP)
    vcap = schedule(t)
    columns = [t, vcap, clock(t)]
    for flag_name in FLAGS:
        value = flag(t, vcap, flag_name, offsets.get(flag_name, 0.0), flag_name in swapped)
        for moment in [moment for runt_flag, moment in runts if runt_flag == flag_name]:
            value = np.where((t > moment) & (t < moment + 0.16e-9), VDD - value, value)
        columns.append(value)
    columns.append(kick_current(t, vcap, kicks or {}))
    path = Path(folder) / name
    np.savetxt(path, np.column_stack(columns), header=HEADER, comments="", fmt="%.12e")
    return path


# known answers

@pytest.mark.parametrize("offset", [6.3e-3, -4.7e-3])
def test_known_threshold(tmp_path, offset):
    path = write_trace(tmp_path, offsets={"inner_high": offset})
    figures = report(path, VDD)
    assert figures["inner_high_up_mv"] == pytest.approx(offset * 1e3, abs=1.0)
    assert figures["inner_high_down_mv"] == pytest.approx(offset * 1e3, abs=1.0)
    assert figures["thr_err_mv"] == pytest.approx(abs(offset) * 1e3, abs=1.0)
    assert figures["resolution_mv"] == pytest.approx(1.0, abs=0.01)
    assert figures["flag_delay_ns"] == pytest.approx(FLAG_DELAY * 1e9, abs=0.1)


def test_ideal_thresholds_read_zero(tmp_path):
    figures = report(write_trace(tmp_path), VDD)
    assert figures["thr_err_mv"] <= 1.0
    assert figures["kickback_fc"] < 1e-3


@pytest.mark.parametrize("charge", [0.2e-15, 0.4e-15])
def test_known_kick(tmp_path, charge):
    path = write_trace(tmp_path, kicks={index: charge for index in range(len(RAMPS))})
    figures = report(path, VDD)
    assert figures["kickback_fc"] == pytest.approx(charge * 1e15, rel=0.02)


# the worst is taken whichever ramp holds it

@pytest.mark.parametrize("early, late", [(7.2e-3, -3.1e-3), (-3.1e-3, 7.2e-3)])
def test_worst_threshold_in_either_order(tmp_path, early, late):
    path = write_trace(tmp_path, offsets={"outer_low": early, "outer_high": late})
    figures = report(path, VDD)
    assert figures["thr_err_mv"] == pytest.approx(7.2, abs=1.0)
    assert figures["thr_err_mv"] > 6.0


@pytest.mark.parametrize("first, last", [(0.1e-15, 0.3e-15), (0.3e-15, 0.1e-15)])
def test_worst_kick_in_either_order(tmp_path, first, last):
    path = write_trace(tmp_path, kicks={0: first, len(RAMPS) - 1: last})
    figures = report(path, VDD)
    assert figures["kickback_fc"] == pytest.approx(0.3, rel=0.02)
    ramp = 0 if first > last else len(RAMPS) - 1
    start, end = ramp_span(ramp)
    assert start < figures["kickback_at_ns"] * 1e-9 < end


# faults that must fail

@pytest.mark.parametrize("name", list(FLAGS))
def test_swapped_flag_fails(tmp_path, name):
    with pytest.raises(ValueError, match=name):
        measure(write_trace(tmp_path, swapped=(name,)), VDD)


def test_runt_fails(tmp_path):
    start, _ = ramp_span(3)
    with pytest.raises(ValueError, match="outer_high switched 3 times on its rising ramp"):
        measure(write_trace(tmp_path, runts=[("outer_high", start + 150e-9)]), VDD)


def test_stray_edge_fails(tmp_path):
    start, _ = ramp_span(1)
    with pytest.raises(ValueError, match="outer_high switched .* outside its ramps"):
        measure(write_trace(tmp_path, runts=[("outer_high", start + 150e-9)]), VDD)


def test_threshold_beyond_the_ramp_fails(tmp_path):
    with pytest.raises(ValueError, match="inner_low is high at 2685 ns"):
        measure(write_trace(tmp_path, offsets={"inner_low": 20e-3}), VDD)


def test_wrong_schedule_fails(tmp_path):
    path = write_trace(tmp_path)
    with pytest.raises(ValueError, match="where the schedule puts it"):
        measure(path, 1.14)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        measure(tmp_path / "comparator.dat", VDD)


def test_garbled_file_fails():
    with pytest.raises(ValueError, match="garbled"):
        measure(CASES / "comparator_garbled.dat", VDD)


def test_short_run_fails(tmp_path):
    path = write_trace(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(ValueError, match="not over the whole schedule"):
        measure(path, VDD)


def test_missing_column_fails(tmp_path):
    path = write_trace(tmp_path)
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("i(vkick)", "i(vother)")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="no column i\\(vkick\\)"):
        measure(path, VDD)


def test_not_a_number_fails(tmp_path):
    path = write_trace(tmp_path)
    lines = path.read_text().splitlines()
    words = lines[100].split()
    lines[100] = " ".join(words[:1] + ["nan"] + words[2:])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="not numbers"):
        measure(path, VDD)


# the command line

def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_trace(tmp_path, offsets={"outer_low": 3.4e-3}, kicks={2: 0.25e-15})
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["thr_err_mv"]) == pytest.approx(3.4, abs=1.0)
    assert float(printed["kickback_fc"]) == pytest.approx(0.25, rel=0.02)


def test_main_fails_without_data(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert main([str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_main_fails_without_supply(tmp_path, monkeypatch):
    write_trace(tmp_path)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert main([str(tmp_path)]) == 1
