import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("loop_table", ROOT / "doc" / "loop_table.py")
loop_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop_table)

FIGURES = {"band_code": "2", "lock_v": "0.5932", "kvco_mhz_per_v": "854.3", "gain_per_v": "0.854",
           "ring_mhz": "1000.23", "divider_latency_ns": "2.721", "start_v": "0.5930", "first_error_ps": "11.2",
           "start_spread_ps": "3.41", "phase_step_ps": "-398.70", "step_tail_pct": "0.84", "lock_error_ps": "3.13",
           "prescaler_count": "100", "offset_ps": "-3.83", "spur_dbc": "-75.06", "power_mw": "4.397",
           "steps": "57351", "fit_s": "241", "transient_s": "1104", "cpu_s": "1350", "model_error_pct": "13.47"}


def write_logs(folder, corners=loop_table.CORNERS, change=None):
    for index, corner in enumerate(corners):
        figures = dict(FIGURES, lock_error_ps=f"{3.13 + index:.2f}")
        if change:
            change(figures)
        log = folder / "loop" / corner / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text("# a comment\n" + "".join(f"{name} = {value}\n" for name, value in figures.items()))


def test_table_puts_each_corner_in_its_column(tmp_path):
    write_logs(tmp_path)
    text = loop_table.table("a run", loop_table.find_logs([tmp_path]))
    row = next(line for line in text.splitlines() if line.startswith("| largest ref to fb"))
    assert row.split(" | ")[2:] == ["3.13", "4.13", "5.13 |"]
    assert "Run: a run." in text


def test_corners_may_come_from_separate_folders(tmp_path):
    for corner in loop_table.CORNERS:
        write_logs(tmp_path / corner, corners=(corner,))
    logs = loop_table.find_logs([tmp_path / corner for corner in ("fast", "typical", "slow")])
    assert {corner: log.parts[-2] for corner, log in logs.items()} == {c: c for c in loop_table.CORNERS}


def test_a_missing_corner_or_a_duplicate_fails(tmp_path):
    write_logs(tmp_path / "one", corners=("typical", "slow"))
    with pytest.raises(loop_table.TableError):
        loop_table.find_logs([tmp_path / "one"])
    write_logs(tmp_path / "two", corners=("fast", "slow"))
    with pytest.raises(loop_table.TableError):
        loop_table.find_logs([tmp_path / "one", tmp_path / "two"])


@pytest.mark.parametrize("change", [lambda figures: figures.pop("model_error_pct"),
                                    lambda figures: figures.update(offset_ps="nan"),
                                    lambda figures: figures.update(lock_error_ps="3.1 ps")])
def test_a_missing_or_garbled_figure_fails(tmp_path, change):
    write_logs(tmp_path, change=change)
    with pytest.raises(loop_table.TableError):
        loop_table.table("a run", loop_table.find_logs([tmp_path]))


def test_main_fails_without_logs(tmp_path, capsys):
    assert loop_table.main(["--run", "a run", str(tmp_path)]) == 1
    assert "no loop log" in capsys.readouterr().err
