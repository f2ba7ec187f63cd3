from pathlib import Path

import numpy as np
import pytest

from benches.pulse import main, report

VDD = 1.2
RAMP = 20e-12
STOP = 50e-9
SWITCH = 20.3e-9
CASES = Path(__file__).parent / "cases"


def levels(t, edges, start_high=False):
    """A rail-to-rail signal that toggles at each edge time with a short ramp."""
    value = np.full_like(t, VDD if start_high else 0.0)
    sign = -1 if start_high else 1
    for edge in edges:
        value += sign * VDD * np.clip((t - edge) / RAMP + 0.5, 0, 1)
        sign = -sign
    return value


def pulses(start, widths):
    return list(start + np.concatenate(([0.0], np.cumsum(widths))))


def write_trace(folder, clock_edges, clock_start_high=False, period=1e-9, tap_stop=45e-9):
    """A mux run: tap at period until tap_stop, select_vco dropping at SWITCH, select_ref idle."""
    t = np.arange(0, STOP, 5e-12)
    tap_edges = [edge for k in range(int(tap_stop / period)) for edge in (k * period, (k + 0.5) * period)]
    columns = [t, levels(t, clock_edges, clock_start_high), levels(t, tap_edges), levels(t, [SWITCH], True),
               np.zeros_like(t)]
    path = Path(folder) / "mux.dat"
    header = " time v(clk_out) v(tap) v(select_vco) v(select_ref)"
    np.savetxt(path, np.column_stack(columns), header=header, comments="")
    return path


# The checked span opens on the tenth tap rise before SWITCH, at 10 ns with a 1 ns period.

def test_known_ratio_from_the_tap_period(tmp_path):
    period = 1.25e-9
    edges = pulses(0.1e-9, [0.5e-9, 0.75e-9] * 30 + [0.5e-9])
    figures = report(write_trace(tmp_path, edges, period=period), VDD)
    assert figures["shortest_pulse_ratio"] == pytest.approx(0.4, abs=0.002)
    assert figures["shortest_pulse_high"] == 1
    assert figures["vco_period_ps"] == pytest.approx(1250, abs=1)


def test_known_ratio_on_the_low_side(tmp_path):
    edges = pulses(0.1e-9, [0.6e-9, 0.4e-9] * 30 + [0.6e-9])
    figures = report(write_trace(tmp_path, edges), VDD)
    assert figures["shortest_pulse_ratio"] == pytest.approx(0.4, abs=0.002)
    assert figures["shortest_pulse_high"] == 0


@pytest.mark.parametrize("first, last, high, at_first", [
    (0.2e-9, 0.3e-9, 1, True),
    (0.3e-9, 0.2e-9, 0, False),
])
def test_runt_first_or_last_starting_high(tmp_path, first, last, high, at_first):
    """A high pulse first in the span and a low pulse just before the last high one."""
    widths = [first] + [0.5e-9] * 20 + [last, 0.5e-9]
    edges = pulses(10.1e-9, widths)
    figures = report(write_trace(tmp_path, edges), VDD)
    shortest = min(first, last)
    assert figures["shortest_pulse_ratio"] == pytest.approx(shortest / 1e-9, abs=0.002)
    assert figures["shortest_pulse_high"] == high
    expected_at = edges[0] if at_first else edges[-3]
    assert figures["shortest_pulse_at_ns"] == pytest.approx(expected_at * 1e9, abs=0.002)


@pytest.mark.parametrize("first, last, high, at_first", [
    (0.2e-9, 0.3e-9, 0, True),
    (0.3e-9, 0.2e-9, 1, False),
])
def test_runt_first_or_last_starting_low(tmp_path, first, last, high, at_first):
    """A low pulse first in the span and a high pulse last before the output is held low."""
    widths = [first] + [0.5e-9] * 20 + [last]
    edges = pulses(10.1e-9, widths)
    figures = report(write_trace(tmp_path, edges, clock_start_high=True), VDD)
    shortest = min(first, last)
    assert figures["shortest_pulse_ratio"] == pytest.approx(shortest / 1e-9, abs=0.002)
    assert figures["shortest_pulse_high"] == high
    expected_at = edges[0] if at_first else edges[-2]
    assert figures["shortest_pulse_at_ns"] == pytest.approx(expected_at * 1e9, abs=0.002)


def test_held_low_after_the_last_pulse(tmp_path):
    edges = pulses(0.1e-9, [0.5e-9] * 59)
    figures = report(write_trace(tmp_path, edges), VDD)
    assert figures["held_low_ns"] == pytest.approx((STOP - edges[-1]) * 1e9, abs=0.01)
    assert figures["gate_lead_ns"] == pytest.approx((44.5e-9 - edges[-1]) * 1e9, abs=0.01)


def test_output_ending_high_fails(tmp_path):
    edges = pulses(0.1e-9, [0.5e-9] * 60)
    with pytest.raises(ValueError, match="ends high"):
        report(write_trace(tmp_path, edges), VDD)


def test_gate_closing_after_the_ring_stops_fails(tmp_path):
    edges = pulses(0.1e-9, [0.5e-9] * 59)
    with pytest.raises(ValueError, match="after the ring stopped"):
        report(write_trace(tmp_path, edges, tap_stop=25e-9), VDD)


def test_no_output_edge_fails(tmp_path):
    with pytest.raises(ValueError, match="no whole pulse"):
        report(write_trace(tmp_path, []), VDD)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        report(tmp_path / "mux.dat", VDD)


def test_garbled_file_fails():
    with pytest.raises(ValueError, match="garbled"):
        report(CASES / "mux_garbled.dat", VDD)


def test_main_fails_without_a_trace(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert main([str(tmp_path)]) == 1


def test_main_prints_the_ratio(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write_trace(tmp_path, pulses(0.1e-9, [0.5e-9, 0.7e-9] * 30 + [0.5e-9]), period=1.2e-9)
    assert main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["shortest_pulse_ratio"]) == pytest.approx(0.5 / 1.2, abs=0.002)
