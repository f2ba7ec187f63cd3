from pathlib import Path

import numpy as np
import pytest

from benches.pulse import main, measure, report

VDD = 1.2
RAMP = 20e-12
STOP = 50e-9
SWITCH = 20.3e-9
CASES = Path(__file__).parent / "cases"

# sweep point timing, as the bench runs it: select_vco up at 13.4 ns, down 20 ns later, run over 8 ns after that
POINT_RISE = 13.4e-9
POINT_DROP = 33.4e-9
POINT_STOP = 41.4e-9
HEADER = " time v(clk_out) v(tap) v(select_vco) v(select_ref)"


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


def tap_edges(period, stop):
    return [edge for k in range(int(stop / period)) for edge in (k * period, (k + 0.5) * period)]


def write_trace(folder, clock_edges, clock_start_high=False, period=1e-9, tap_stop=45e-9):
    """The aligned run: tap at period until tap_stop, select_vco dropping at SWITCH, select_ref idle."""
    t = np.arange(0, STOP, 5e-12)
    columns = [t, levels(t, clock_edges, clock_start_high), levels(t, tap_edges(period, tap_stop)),
               levels(t, [SWITCH], True), np.zeros_like(t)]
    path = Path(folder) / "mux.dat"
    np.savetxt(path, np.column_stack(columns), header=HEADER, comments="")
    return path


def write_point(folder, index, clock_edges, period=1e-9):
    """A sweep point: tap running throughout, select_vco up at POINT_RISE and down at POINT_DROP."""
    t = np.arange(0, POINT_STOP, 5e-12)
    columns = [t, levels(t, clock_edges), levels(t, tap_edges(period, POINT_STOP + period)),
               levels(t, [POINT_RISE, POINT_DROP]), np.zeros_like(t)]
    path = Path(folder) / f"mux_sweep_{index}.dat"
    np.savetxt(path, np.column_stack(columns), header=HEADER, comments="")
    return path


def gated(widths=(), first=16.1e-9, count=19):
    """clk_out of a sweep point: count 0.5 ns high pulses from first, with widths replacing the first few."""
    widths = list(widths) + [0.5e-9] * (2 * count - 1 - len(widths))
    return pulses(first, widths)


def write_sweep(folder, point_edges, delays=None):
    """The aligned run with ordinary 0.5 ns pulses and one sweep point for each list of clk_out edges."""
    write_trace(folder, pulses(0.1e-9, [0.5e-9] * 59))
    delays = delays or [0.1e-9 * (index + 1) for index in range(len(point_edges))]
    (Path(folder) / "mux_sweep.txt").write_text("".join(f"{delay:.6e}\n" for delay in delays))
    for index, edges in enumerate(point_edges):
        write_point(folder, index, edges)


# The checked span opens on the tenth tap rise before SWITCH, at 10 ns with a 1 ns period.

def test_known_ratio_from_the_tap_period(tmp_path):
    period = 1.25e-9
    edges = pulses(0.1e-9, [0.5e-9, 0.75e-9] * 30 + [0.5e-9])
    run = measure(write_trace(tmp_path, edges, period=period), VDD, ring_stops=True)
    assert run["ratio"] == pytest.approx(0.4, abs=0.002)
    assert run["high"] == 1
    assert run["period"] == pytest.approx(1.25e-9, abs=1e-12)


def test_known_ratio_on_the_low_side(tmp_path):
    edges = pulses(0.1e-9, [0.6e-9, 0.4e-9] * 30 + [0.6e-9])
    run = measure(write_trace(tmp_path, edges), VDD, ring_stops=True)
    assert run["ratio"] == pytest.approx(0.4, abs=0.002)
    assert run["high"] == 0


@pytest.mark.parametrize("first, last, high, at_first", [
    (0.2e-9, 0.3e-9, 1, True),
    (0.3e-9, 0.2e-9, 0, False),
])
def test_runt_first_or_last_starting_high(tmp_path, first, last, high, at_first):
    """A high pulse first in the span and a low pulse just before the last high one."""
    widths = [first] + [0.5e-9] * 20 + [last, 0.5e-9]
    edges = pulses(10.1e-9, widths)
    run = measure(write_trace(tmp_path, edges), VDD, ring_stops=True)
    assert run["ratio"] == pytest.approx(min(first, last) / 1e-9, abs=0.002)
    assert run["high"] == high
    expected_at = edges[0] if at_first else edges[-3]
    assert run["at"] == pytest.approx(expected_at, abs=2e-12)


@pytest.mark.parametrize("first, last, high, at_first", [
    (0.2e-9, 0.3e-9, 0, True),
    (0.3e-9, 0.2e-9, 1, False),
])
def test_runt_first_or_last_starting_low(tmp_path, first, last, high, at_first):
    """A low pulse first in the span and a high pulse last before the output is held low."""
    widths = [first] + [0.5e-9] * 20 + [last]
    edges = pulses(10.1e-9, widths)
    run = measure(write_trace(tmp_path, edges, clock_start_high=True), VDD, ring_stops=True)
    assert run["ratio"] == pytest.approx(min(first, last) / 1e-9, abs=0.002)
    assert run["high"] == high
    expected_at = edges[0] if at_first else edges[-2]
    assert run["at"] == pytest.approx(expected_at, abs=2e-12)


def test_held_low_after_the_last_pulse(tmp_path):
    edges = pulses(0.1e-9, [0.5e-9] * 59)
    run = measure(write_trace(tmp_path, edges), VDD, ring_stops=True)
    assert run["hold"] == pytest.approx(STOP - edges[-1], abs=1e-11)
    assert run["lead"] == pytest.approx(44.5e-9 - edges[-1], abs=1e-11)


def test_output_ending_high_fails(tmp_path):
    edges = pulses(0.1e-9, [0.5e-9] * 60)
    with pytest.raises(ValueError, match="ends high"):
        measure(write_trace(tmp_path, edges), VDD, ring_stops=True)


def test_gate_closing_after_the_ring_stops_fails(tmp_path):
    edges = pulses(0.1e-9, [0.5e-9] * 59)
    with pytest.raises(ValueError, match="after the ring stopped"):
        measure(write_trace(tmp_path, edges, tap_stop=25e-9), VDD, ring_stops=True)


def test_no_output_edge_fails(tmp_path):
    with pytest.raises(ValueError, match="no whole pulse"):
        measure(write_trace(tmp_path, []), VDD, ring_stops=True)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        measure(tmp_path / "mux.dat", VDD, ring_stops=True)


def test_garbled_file_fails():
    with pytest.raises(ValueError, match="garbled"):
        measure(CASES / "mux_garbled.dat", VDD, ring_stops=True)


# sweep

def test_sweep_point_known_ratio_and_phases(tmp_path):
    edges = gated([0.5e-9, 0.35e-9])
    write_point(tmp_path, 0, edges)
    run = measure(tmp_path / "mux_sweep_0.dat", VDD, ring_stops=False)
    assert run["ratio"] == pytest.approx(0.35, abs=0.002)
    assert run["high"] == 0
    assert run["phases"] == pytest.approx([0.4, 0.4], abs=0.002)
    assert run["close"] == pytest.approx(edges[-1] - POINT_DROP, abs=2e-12)


@pytest.mark.parametrize("runt_point", [0, 2])
def test_worst_point_is_picked_wherever_it_sits(tmp_path, runt_point):
    """A 0.3 ns pulse in the first or the last point, and a milder 0.42 ns one in the middle."""
    edges = [gated(), gated([0.42e-9]), gated()]
    edges[runt_point] = gated([0.5e-9, 0.3e-9])
    write_sweep(tmp_path, edges)
    figures, points = report(tmp_path, VDD)
    assert figures["shortest_pulse_ratio"] == pytest.approx(0.3, abs=0.002)
    assert figures["sweep_pulse_ratio"] == pytest.approx(0.3, abs=0.002)
    assert figures["aligned_pulse_ratio"] == pytest.approx(0.5, abs=0.002)
    assert figures["shortest_pulse_at_ns"] == pytest.approx(16.6, abs=0.002)
    assert figures["sweep_points"] == 3
    assert [point["ratio"] for point in points][1] == pytest.approx(0.42, abs=0.002)


@pytest.mark.parametrize("aligned, swept, worst, phase", [
    (0.4e-9, 0.45e-9, 0.4, 0.3),
    (0.45e-9, 0.4e-9, 0.4, 0.4),
])
def test_worst_of_aligned_run_and_sweep(tmp_path, aligned, swept, worst, phase):
    """The aligned run drops select_vco 0.3 of a period after a tap rise and the sweep point raises it at 0.4."""
    write_sweep(tmp_path, [gated([swept])])
    write_trace(tmp_path, pulses(10.1e-9, [aligned] + [0.5e-9] * 20))
    figures, _ = report(tmp_path, VDD)
    assert figures["shortest_pulse_ratio"] == pytest.approx(worst, abs=0.002)
    assert figures["worst_select_phase"] == pytest.approx(phase, abs=0.002)
    assert figures["aligned_pulse_ratio"] == pytest.approx(aligned / 1e-9, abs=0.002)
    assert figures["sweep_pulse_ratio"] == pytest.approx(swept / 1e-9, abs=0.002)


def test_gate_left_open_at_the_end_fails(tmp_path):
    write_sweep(tmp_path, [gated(), gated(count=25)])
    with pytest.raises(ValueError, match="sweep point 1 .*did not close"):
        report(tmp_path, VDD)


def test_missing_sweep_point_fails(tmp_path):
    write_sweep(tmp_path, [gated(), gated()])
    (tmp_path / "mux_sweep_1.dat").unlink()
    with pytest.raises(ValueError, match="sweep point 1 .*missing"):
        report(tmp_path, VDD)


def test_garbled_sweep_point_fails(tmp_path):
    write_sweep(tmp_path, [gated(), gated()])
    (tmp_path / "mux_sweep_0.dat").write_text((CASES / "mux_garbled.dat").read_text())
    with pytest.raises(ValueError, match="sweep point 0 .*garbled"):
        report(tmp_path, VDD)


def test_missing_sweep_list_fails(tmp_path):
    write_sweep(tmp_path, [gated()])
    (tmp_path / "mux_sweep.txt").unlink()
    with pytest.raises(ValueError, match="missing sweep list"):
        report(tmp_path, VDD)


@pytest.mark.parametrize("text", ["", (CASES / "mux_sweep_garbled.txt").read_text()])
def test_empty_or_garbled_sweep_list_fails(tmp_path, text):
    write_sweep(tmp_path, [gated()])
    (tmp_path / "mux_sweep.txt").write_text(text)
    with pytest.raises(ValueError, match="garbled sweep list"):
        report(tmp_path, VDD)


def test_main_fails_without_a_trace(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert main([str(tmp_path)]) == 1


def test_main_prints_the_worst_ratio(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write_sweep(tmp_path, [gated(), gated([0.5e-9, 0.45e-9])])
    assert main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["shortest_pulse_ratio"]) == pytest.approx(0.45, abs=0.002)
    assert float(printed["sweep_points"]) == 2
