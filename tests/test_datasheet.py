import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)

CASE = ROOT / "tests" / "cases" / "datasheet"
TABLES = ("run", "modes", "model", "loop", "output", "mux", "oscillator", "noise", "layout", "blocks", "powerdown",
          "flow")


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def run(folder):
    return datasheet.Run(folder / "gyrex", datasheet.load_configuration(folder / "gyrex.toml"))


def row(lines, words):
    return next(line for line in lines if line.startswith(f"| {words} |")).split(" | ")


def write_page(path):
    text = "# Datasheet\n\nSome prose that stays.\n"
    for name in TABLES:
        text += f"\n<!-- datasheet: {name} -->\nstale\n<!-- datasheet: end -->\n"
    path.write_text(text)


def swap_lines(path, first, second):
    lines = path.read_text().splitlines()
    a = next(index for index, line in enumerate(lines) if line.startswith(first))
    b = next(index for index, line in enumerate(lines) if line.startswith(second))
    lines[a], lines[b] = lines[a].replace(first, second, 1), lines[b].replace(second, first, 1)
    path.write_text("\n".join(lines) + "\n")


def test_a_figure_lands_in_its_corner_column(case):
    lines = datasheet.corner_table(run(case), datasheet.MODEL)
    assert row(lines, "least open-loop crossover (MHz)")[1:] == ["at least 1.2", "1.936", "1.217", "2.449 |"]


def test_limits_come_from_the_rows_that_judge_the_figure(case):
    lines = datasheet.corner_table(run(case), datasheet.LOOP + datasheet.NOISE)
    assert row(lines, "largest ref to fb edge error, last ten cycles (ps)")[1] == "at most 50"
    assert row(lines, "integrated jitter, 10 kHz to 25 MHz (ps rms)")[1] == \
        "at most 12 at slow; at most 9 at slow, stretch"
    assert row(lines, "transient steps")[1] == "none"


def test_swapped_corners_swap_their_cells(case):
    for corner in ("slow", "fast"):
        log = case / "gyrex" / "spec" / "model" / corner / "command.log"
        log.rename(log.with_name("other.log"))
    for first, second in (("slow", "fast"), ("fast", "slow")):
        folder = case / "gyrex" / "spec" / "model" / first
        (folder / "other.log").rename(case / "gyrex" / "spec" / "model" / second / "command.log")
    lines = datasheet.corner_table(run(case), datasheet.MODEL)
    assert row(lines, "least open-loop crossover (MHz)")[2:] == ["1.936", "2.449", "1.217 |"]
    assert row(lines, "bands left by the search for N = 16, 18, 20")[2:] == ["4, 3, 2", "7, 6, 4", "2, 1, 0 |"]


def test_sampled_rows_give_their_worst_sample_in_both_orders(case):
    values = case / "gyrex" / "spec" / "values.csv"
    lines = datasheet.corner_table(run(case), datasheet.OUTPUT)
    assert row(lines, "duty cycle at the loaded buffer, worst of 10 mismatch samples (%)")[2:] == \
        ["49.15", "50.95", "48.66 |"]
    assert row(lines, "clk_out 20-80% edge into 150 fF, worst sample (ps)")[2:] == ["55.3", "61.0", "47.3 |"]
    swap_lines(values, "duty_cycle,typical sample 1,49.15", "duty_cycle,typical sample 2,50.4")
    swap_lines(values, "buffer_edge,fast sample 1,44.9", "buffer_edge,fast sample 2,47.3")
    lines = datasheet.corner_table(run(case), datasheet.OUTPUT)
    assert row(lines, "duty cycle at the loaded buffer, worst of 10 mismatch samples (%)")[2] == "49.15"
    assert row(lines, "clk_out 20-80% edge into 150 fF, worst sample (ps)")[4] == "47.3 |"


def test_comparator_rows_give_their_worst_sample(case):
    lines = datasheet.corner_table(run(case), datasheet.BLOCKS)
    assert row(lines, "window_comparator: threshold error, worst of 5 mismatch samples (mV)")[2:] == \
        ["9.50", "9.40", "11.60 |"]
    assert row(lines, "window_comparator: kickback into vcap in a reference cycle, worst sample (fC)")[2:] == \
        ["0.228", "0.394", "0.241 |"]


def test_a_bench_that_no_row_runs_says_not_run_with_the_reason(case):
    lines = datasheet.corner_table(run(case), datasheet.BLOCKS)
    assert row(lines, "pfd and charge_pump: static offset, fb after ref (ps)")[2:] == \
        ["not run", "not run", "not run |"]
    assert lines[-1] == "A cell that says not run was not run because no row runs the offset bench."
    lines = datasheet.corner_table(run(case), datasheet.POWERDOWN)
    assert row(lines, "every analog block in power-down, 125 C (uA)")[1:] == \
        ["at most 100 at fast", "not run", "not run", "61.9 |"]
    assert row(lines, "prescaler and divider with their clock stopped low, 125 C (uA)")[2:] == \
        ["0.038", "0.012", "0.451 |"]


def test_mux_rows_are_picked_up_by_name(case):
    lines = datasheet.mux_table(run(case))
    assert row(lines, "mux_pulse")[3:] == ["0.4905", "0.4884", "0.4984 |"]
    assert row(lines, "mux_sync_time_constant")[2:] == ["at most 40 at slow", "not run", "75.3", "not run |"]


def test_the_page_keeps_its_prose_and_names_the_run(case, tmp_path):
    page = tmp_path / "datasheet.md"
    write_page(page)
    arguments = ["--run", "a run on 0123abc", "--gyrex", str(case / "gyrex"), "--ring-core", str(case / "ring_core"),
                 "--configuration", str(case / "gyrex.toml"), "--page", str(page)]
    assert datasheet.main(arguments + ["--check"]) == 1
    assert datasheet.main(arguments) == 0
    text = page.read_text()
    assert "Some prose that stays." in text and "stale" not in text
    assert "Run: a run on 0123abc. Verdicts: SIGNOFF OPEN on gyrex and SIGNOFF PASS on ring_core." in text
    assert "| area (um2) | 1371.9 |" in text
    assert datasheet.main(arguments + ["--check"]) == 0


@pytest.mark.parametrize("damage", [
    lambda case: (case / "gyrex" / "spec" / "model" / "slow" / "command.log").write_text("bandwidth_max_mhz = 3.1\n"),
    lambda case: (case / "gyrex" / "spec" / "model" / "slow" / "command.log").unlink(),
    lambda case: (case / "gyrex" / "spec" / "model" / "slow" / "command.log").write_text(
        (case / "gyrex" / "spec" / "model" / "slow" / "command.log").read_text() + "bandwidth_min_mhz = 1.5\n"),
    lambda case: (case / "gyrex" / "spec" / "model" / "slow" / "command.log").write_text(
        (case / "gyrex" / "spec" / "model" / "slow" / "command.log").read_text().replace(
            "bandwidth_min_mhz = 1.217", "bandwidth_min_mhz = nan")),
])
def test_a_missing_garbled_or_twice_printed_figure_fails(case, damage):
    damage(case)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.corner_table(run(case), datasheet.MODEL)


def test_a_missing_row_value_fails(case):
    values = case / "gyrex" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("duty_cycle,slow sample")))
    with pytest.raises(datasheet.DatasheetError, match="duty_cycle at slow"):
        datasheet.corner_table(run(case), datasheet.OUTPUT)


@pytest.mark.parametrize("text", ["{\"verdict\": \"OPEN\", \"figures\": {", "[1, 2]", "{\"verdict\": \"OPEN\"}"])
def test_a_garbled_report_fails(case, text):
    (case / "gyrex" / "report.json").write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        run(case)


def test_garbled_values_fail(case):
    values = case / "gyrex" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("49.15", "49.15 %"))
    with pytest.raises(datasheet.DatasheetError):
        run(case)


def test_main_fails_with_a_message_on_a_missing_folder(case, tmp_path, capsys):
    page = tmp_path / "datasheet.md"
    write_page(page)
    assert datasheet.main(["--run", "a run", "--gyrex", str(tmp_path / "nothing"), "--ring-core",
                           str(case / "ring_core"), "--configuration", str(case / "gyrex.toml"),
                           "--page", str(page)]) == 1
    assert "nothing is missing" in capsys.readouterr().err


def test_a_page_without_a_table_marker_fails(case):
    filled = {name: ["x"] for name in TABLES}
    with pytest.raises(datasheet.DatasheetError, match="no marker for flow"):
        datasheet.fill("\n".join(f"<!-- datasheet: {name} -->\n<!-- datasheet: end -->" for name in TABLES[:-1]),
                       filled)
    with pytest.raises(datasheet.DatasheetError, match="no end marker"):
        datasheet.fill("<!-- datasheet: run -->\ntext\n", filled)


def test_the_report_layout_is_read_from_the_checks(case):
    report = json.loads((case / "gyrex" / "report.json").read_text())
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"]
                                         if item["name"] != "mux_pulse"]
    (case / "gyrex" / "report.json").write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match="no spec item mux_pulse"):
        datasheet.mux_table(run(case))


def test_a_measure_printed_twice_is_judged_only_when_a_table_asks_for_it(case):
    log = case / "gyrex" / "spec" / "model" / "fast" / "command.log"
    log.write_text(log.read_text() + "tx = 1e-09\ntx = 2e-09\n")
    lines = datasheet.corner_table(run(case), datasheet.MODEL)
    assert row(lines, "least open-loop crossover (MHz)")[4] == "2.449 |"
