"""Writes the figure tables of doc/datasheet.md from one signoff run of gyrex and ring_core.

Usage: python3 doc/datasheet.py --run "NAME OF THE RUN" [--gyrex FOLDER] [--ring-core FOLDER] [--check]
The page's prose stays as written; only the text between each pair of table markers is replaced.
"""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PAGE = ROOT / "doc" / "datasheet.md"
CONFIGURATION = ROOT / "signoff" / "gyrex.toml"
CORNERS = ("typical", "slow", "fast")
NOT_RUN = "not run"

LINE = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*")
BEGIN = re.compile(r"<!-- datasheet: ([a-z_]+) -->")
END = "<!-- datasheet: end -->"


class DatasheetError(RuntimeError):
    pass


# configuration

def load_configuration(path=CONFIGURATION):
    """Benches, rows and corners of a signoff configuration, with its included files."""
    path = Path(path)
    merged = {"bench": [], "spec": [], "corner": []}
    pending = [path]
    while pending:
        current = pending.pop()
        if not current.exists():
            raise DatasheetError(f"{current} is missing")
        try:
            data = tomllib.loads(current.read_text())
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{current}: {error}") from None
        includes = data.get("include", [])
        pending += [ROOT / name for name in ([includes] if isinstance(includes, str) else includes)]
        for key in merged:
            merged[key] += data.get(key, [])
    corners = tuple(corner["name"] for corner in merged["corner"])
    if set(corners) != set(CORNERS):
        raise DatasheetError(f"{path} has corners {', '.join(corners)}, not {', '.join(CORNERS)}")
    return {"benches": {bench["name"]: bench for bench in merged["bench"]},
            "rows": {row["name"]: row for row in merged["spec"]}}


def row_corners(row):
    if "corners" in row:
        return tuple(row["corners"])
    return ("typical",) if row.get("samples") else CORNERS


def limit_words(row, corners_named=True):
    if "min" in row and "max" in row:
        words = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        words = f"at least {row['min']:g}"
    elif "max" in row:
        words = f"at most {row['max']:g}"
    else:
        raise DatasheetError(f"row {row['name']} has no limit")
    corners = row_corners(row)
    if corners_named and corners != CORNERS:
        words += " at " + " and ".join(corners)
    if row.get("stretch"):
        words += ", stretch"
    return words


# one run

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not a finite number")
    return value


def read_log(path):
    """Every value printed on a 'name = number' line of a bench log, by name.

    A deck's measures print their own lines too, some of them many times, so a name is judged only when a table
    asks for it.
    """
    figures = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = LINE.fullmatch(line)
        if match:
            figures.setdefault(match.group(1), []).append((match.group(2), path))
    return figures


class Run:
    """One signoff run's folder: report.json, spec/values.csv and each bench's logs, judged against the rows."""

    def __init__(self, folder, configuration):
        self.folder = Path(folder)
        self.configuration = configuration
        if not self.folder.is_dir():
            raise DatasheetError(f"{self.folder} is missing")
        self.report = read_report(self.folder / "report.json")
        self.values = read_values(self.folder / "spec" / "values.csv")
        self.logs = {}

    def bench_corners(self, bench):
        """Corners at which some row needs the bench, and the reason for the others."""
        if bench not in self.configuration["benches"]:
            raise DatasheetError(f"the configuration has no bench {bench}")
        if self.configuration["benches"][bench].get("no_corners"):
            return ("typical",), "the bench runs once, on no transistor corner"
        corners = set()
        for row in self.configuration["rows"].values():
            if row["figure"].split(".")[0] == bench:
                corners |= set(row_corners(row))
        if not corners:
            return (), f"no row runs the {bench} bench"
        ran = tuple(corner for corner in CORNERS if corner in corners)
        return ran, f"the {bench} bench's rows run at {' and '.join(ran)} alone"

    def log(self, bench, corner):
        key = (bench, corner)
        if key not in self.logs:
            settings = self.configuration["benches"][bench]
            if "command" in settings:
                names = ["command.log"]
            else:
                names = ["run.log", "post.log"] if "post" in settings else ["run.log"]
            figures = {}
            for name in names:
                path = self.folder / "spec" / bench / corner / name
                if not path.exists():
                    raise DatasheetError(f"{path} is missing, though a row runs the {bench} bench at {corner}")
                for figure, printed in read_log(path).items():
                    figures.setdefault(figure, []).extend(printed)
            self.logs[key] = figures
        return self.logs[key]

    def figure(self, name, corner):
        """A printed figure BENCH.NAME at a corner, or None where no row runs the bench there."""
        bench, _, figure = name.partition(".")
        corners, _ = self.bench_corners(bench)
        if corner not in corners:
            return None
        figures = self.log(bench, corner)
        if figure not in figures:
            raise DatasheetError(f"the {bench} bench at {corner} printed no {figure}")
        values = {number(text, f"{path}: {figure}") for text, path in figures[figure]}
        if len(values) != 1:
            raise DatasheetError(f"the {bench} bench at {corner} printed {figure} as "
                                 + " and ".join(f"{value:g}" for value in sorted(values)))
        return values.pop()

    def row_value(self, name, corner):
        """A row's value at a corner as the run judged it, the worst sample where it runs samples."""
        row = self.configuration["rows"].get(name)
        if row is None:
            raise DatasheetError(f"the configuration has no row {name}")
        if corner not in row_corners(row):
            return None
        if (name, corner) not in self.values:
            raise DatasheetError(f"{self.folder / 'spec' / 'values.csv'} has no value of {name} at {corner}")
        return self.values[(name, corner)]

    def item(self, check, name):
        for item in self.report["checks"].get(check, {}).get("items", []):
            if item.get("name") == name:
                return item
        raise DatasheetError(f"{self.folder / 'report.json'} has no {check} item {name}")

    def report_figure(self, name):
        if name not in self.report["figures"]:
            raise DatasheetError(f"{self.folder / 'report.json'} has no figure {name}")
        return number(self.report["figures"][name], f"{self.folder / 'report.json'} figure {name}")


def read_report(path):
    if not path.exists():
        raise DatasheetError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from None
    if not isinstance(report, dict) or not all(key in report for key in ("verdict", "figures", "checks")):
        raise DatasheetError(f"{path} lacks verdict, figures or checks")
    if not isinstance(report["figures"], dict) or not isinstance(report["checks"], dict):
        raise DatasheetError(f"{path}: figures and checks must be tables")
    return report


def read_values(path):
    """(row, corner) to value from signoff's values.csv, keeping the worst where a row lists samples."""
    if not path.exists():
        raise DatasheetError(f"{path} is missing")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no row, where and value columns")
        for line in reader:
            corner = line["where"].split()[0].rstrip(",") if line["where"] else ""
            value = number(line["value"], f"{path} row {line['row']}")
            values.setdefault((line["row"], corner), []).append(value)
    return values


# tables

class Figure:
    """A table row of one figure at every corner: a printed figure BENCH.NAME or a row's judged value (row=True)."""

    def __init__(self, words, name, digits, limit=None, row=False, worst=None, scale=1.0):
        self.words, self.name, self.digits, self.limit, self.row = words, name, digits, limit, row
        self.worst, self.scale = worst, scale

    def limit_cell(self, configuration):
        if self.limit is not None:
            return self.limit
        if self.row:
            rows = [configuration["rows"][self.name]] if self.name in configuration["rows"] else []
        else:
            rows = [row for row in configuration["rows"].values() if row["figure"] == self.name]
        # a row at fewer corners adds nothing beside a row with the same bound at every corner
        everywhere = {(row.get("min"), row.get("max")) for row in rows if row_corners(row) == CORNERS}
        rows = [row for row in rows
                if row_corners(row) == CORNERS or (row.get("min"), row.get("max")) not in everywhere]
        benches = configuration["benches"]
        words = list(dict.fromkeys(
            limit_words(row, not benches.get(row["figure"].split(".")[0], {}).get("no_corners")) for row in rows))
        return "; ".join(words) if words else "none"

    def cell(self, run, corner):
        if self.row:
            values = run.row_value(self.name, corner)
            if values is None:
                return None
            value = self.worst(values) if self.worst else single(values, self.name, corner)
        else:
            value = run.figure(self.name, corner)
            if value is None:
                return None
        return f"{value * self.scale:.{self.digits}f}"

    def reason(self, run, corner):
        if self.row:
            row = run.configuration["rows"][self.name]
            return f"the row {self.name} runs at {' and '.join(row_corners(row))} alone"
        return run.bench_corners(self.name.split(".")[0])[1]


def single(values, name, corner):
    if len(values) != 1:
        raise DatasheetError(f"{name} has {len(values)} values at {corner}")
    return values[0]


def furthest_from_50(values):
    return max(values, key=lambda value: abs(value - 50.0))


class Together(Figure):
    """Several printed figures of one bench, in one cell."""

    def __init__(self, words, names, digits, limit=None):
        super().__init__(words, names[0], digits, limit)
        self.names = names

    def limit_cell(self, configuration):
        return self.limit if self.limit is not None else "none"

    def cell(self, run, corner):
        values = [run.figure(name, corner) for name in self.names]
        if any(value is None for value in values):
            return None
        return ", ".join(f"{value:.{self.digits}f}" for value in values)


def corner_table(run, figures, corners=CORNERS):
    lines = ["| Figure | Limit | " + " | ".join(corner.capitalize() for corner in corners) + " |",
             "|---|---|" + "---|" * len(corners)]
    reasons = {}
    for figure in figures:
        cells = []
        for corner in corners:
            text = figure.cell(run, corner)
            if text is None:
                reasons.setdefault(figure.reason(run, corner), []).append(figure.words)
                text = NOT_RUN
            cells.append(text)
        lines.append(f"| {figure.words} | {figure.limit_cell(run.configuration)} | " + " | ".join(cells) + " |")
    return lines + not_run_lines(reasons)


def not_run_lines(reasons):
    if not reasons:
        return []
    return ["", "A cell that says not run was not run because " + " and ".join(reasons) + "."]


MODEL = [
    Figure("least open-loop crossover (MHz)", "model.bandwidth_min_mhz", 3),
    Figure("greatest open-loop crossover (MHz)", "model.bandwidth_max_mhz", 3),
    Figure("least phase margin, sampled loop (deg)", "model.phase_margin_deg", 1),
    Figure("lock time from enable, longest over N (us)", "model.lock_time_us", 2),
    Together("bands left by the search for N = 16, 18, 20", ["model.band_16", "model.band_18", "model.band_20"], 0),
    Figure("slips through the temperature ramps", "model.drift_slips", 0),
    Figure("least margin of vctrl inside the outer window (mV)", "model.drift_margin_mv", 1),
    Figure("PFD and pump gain near zero delay (uA)", "model.detector_gain_ua", 2),
    Figure("static offset, fb after ref, from the charge table (ps)", "model.static_offset_ps", 1),
    Figure("filter R (kOhm)", "model.resistor_kohm", 2),
]

LOOP = [
    Figure("band", "loop.band_code", 0),
    Figure("ring at the fitted lock vctrl (MHz)", "loop.ring_mhz", 1),
    Figure("fitted ring gain at the lock vctrl (MHz/V)", "loop.kvco_mhz_per_v", 0),
    Figure("largest ref to fb edge error, last ten cycles (ps)", "loop.lock_error_ps", 1),
    Figure("prescaler edges over those cycles", "loop.prescaler_count", 0, limit="exactly 100"),
    Figure("settled fb after ref offset, last ten cycles (ps)", "loop.offset_ps", 1),
    Figure("first edge pair, fb after ref (ps)", "loop.first_error_ps", 0),
    Figure("edge error change over the stretched period (ps)", "loop.phase_step_ps", 1),
    Figure("step's response left in the last ten cycles (% of the step)", "loop.step_tail_pct", 2),
    Figure("model against transistors after the step (%)", "loop.model_error_pct", 1),
    Figure("reference spur from vctrl, last ten cycles (dBc)", "loop.spur_dbc", 1),
    Figure("supply power, last ten cycles (mW)", "loop.power_mw", 2),
    Figure("transient steps", "loop.steps", 0),
    Figure("fit and transistor runs, wall time (s)", "loop.fit_s", 0),
    Figure("transistor runs alone, wall time (s)", "loop.transient_s", 0),
]

OUTPUT = [
    Figure("duty cycle at the loaded buffer, worst of 10 mismatch samples (%)", "duty_cycle", 2, row=True,
           worst=furthest_from_50),
    Figure("clk_out 20-80% edge into 150 fF, worst sample (ps)", "buffer_edge", 1, row=True, worst=max),
]

OSCILLATOR = [
    Figure("slowest band at 0.2 vdd (MHz)", "osc.fmin_mhz", 1),
    Figure("fastest band at 0.8 vdd (MHz)", "osc.fmax_mhz", 1),
    Figure("least overlap of adjacent bands (%)", "osc.overlap_pct", 1),
    Figure("range over codes at mid vctrl (ratio)", "osc.range_ratio", 3),
    Figure("largest step between codes (%)", "osc.max_step_pct", 2),
    Figure("centre code", "osc.center_code", 0),
    Figure("gain at the centre code (1/V)", "osc.gain_per_v", 3),
    Figure("drift at fixed vctrl (ppm/K)", "osc.drift_ppm_per_k", 0),
    Figure("ring and control power (mW)", "osc.power_mw", 2),
]

NOISE = [
    Figure("integrated jitter, 10 kHz to 25 MHz (ps rms)", "model.jitter_ps", 2),
    Figure("free-running phase noise at 1 MHz (dBc/Hz)", "model.phase_noise_dbc", 1),
    Figure("walk bench, measured over predicted diffusion, node", "walk.slope_ratio", 3),
    Figure("walk bench, measured over predicted diffusion, nbias", "walk.bias_slope_ratio", 3),
]

BLOCKS = [
    Figure("bias: start-up from enable (us)", "bias.start_us", 3),
    Figure("bias: supply current with enable low (nA)", "bias.off_na", 1),
    Together("bias: ipump, iring, iamp, icomp (uA)", ["bias.ipump_ua", "bias.iring_ua", "bias.iamp_ua",
                                                     "bias.icomp_ua"], 2, limit="25, 50, 5, 10 nominal"),
    Figure("bias: ipump times the filter's R, scaled to 1.2 V (V)", "bias.icp_r_norm_v", 4),
    Figure("pfd: reset pulse (ps)", "pfd.reset_ps", 1),
    Together("pfd: net width slopes below and above zero skew", ["pfd.slope_minus", "pfd.slope_plus"], 2),
    Figure("charge_pump: up against down over the outer window (%)", "pump.mismatch_pct", 2),
    Figure("charge_pump: Icp at mid vctrl (uA)", "pump.icp_ua", 2, limit="25 nominal"),
    Figure("charge_pump: replica error, inner window (mV)", "pump.replica_inner_mv", 2),
    Figure("charge_pump: replica error, outer window (mV)", "pump.replica_outer_mv", 2),
    Figure("charge_pump: vctrl off vmid in preset with up pulses (mV)", "pump.preset_err_mv", 4),
    Figure("pfd and charge_pump: static offset, fb after ref (ps)", "offset.offset_ps", 1),
    Figure("ring_core: 20-80% edge over period", "ring.edge_fraction", 3),
    Figure("ring_core: amplitude-error lifetime over period", "ring.lifetime_fraction", 3),
    Figure("prescaler: highest counting frequency (GHz)", "prescaler.fmax_ghz", 2),
    Figure("divider: highest counting frequency, M = 8, 9, 10 (GHz)", "divider.fmax_ghz", 2),
    Figure("divider: clock to out (ps)", "divider.clk_to_out_ps", 0),
    Figure("window_comparator: threshold error, worst of 5 mismatch samples (mV)", "comparator_threshold", 2,
           row=True, worst=max),
    Figure("window_comparator: kickback into vcap in a reference cycle, worst sample (fC)", "comparator_kickback",
           3, row=True, worst=max),
]

POWERDOWN = [
    Figure("every analog block in power-down, 125 C (uA)", "powerdown.supply_ua", 1),
    Figure("the same between reference edges (uA)", "powerdown.quiet_ua", 1),
    Figure("prescaler and divider with their clock stopped low, 125 C (uA)", "divider.stopped_ua", 3),
    Figure("temperature of the run (C)", "powerdown.temperature_c", 1, limit="125"),
]

MODES = [
    ("start at N = 16, 18, 20, locked after (us)", ["logic.locked_16_us", "logic.locked_18_us", "logic.locked_20_us"]),
    ("ratio change and recalibrate to N = 16, 18, 20, locked again after (us)",
     ["logic.mode_ratio_16_locked_us", "logic.mode_ratio_18_locked_us", "logic.mode_ratio_20_locked_us"]),
    ("ratio write alone from N = 20 to 16, locked again after (us)", ["logic.mode_ratio_write_16_locked_us"]),
    ("wake with the code kept, locked after (us)", ["logic.first_wake_locked_us"]),
    ("wake with the full search, locked after (us)", ["logic.second_wake_locked_us"]),
]

FLOW = [
    ("routing DRC, antenna and unrouted violations", "flow.violations", 0),
    ("worst setup slack, slow and fast Liberty with a 5% derate (ns)", "flow.setup_slack_ns", 3),
    ("worst hold slack, slow and fast Liberty with a 5% derate (ns)", "flow.hold_slack_ns", 3),
    ("Gray count bits' skew at their sampling flops (ns)", "flow.gray_skew_ns", 3),
    ("power at typical Liberty, 50 MHz on clk and fb, inputs toggling in 10% of cycles (mW)", "flow.power_mw", 3),
    ("cells", "flow.cells", 0),
    ("core area (um2)", "flow.area_um2", 0),
]


def run_line(run_name, gyrex, ring_core):
    return [f"Run: {run_name}. Verdicts: SIGNOFF {gyrex.report['verdict']} on gyrex and SIGNOFF "
            f"{ring_core.report['verdict']} on ring_core."]


def mux_table(run):
    """Every row whose name starts with mux_, as the configuration words it and the run judged it."""
    rows = [row for name, row in run.configuration["rows"].items() if name.startswith("mux_")]
    if not rows:
        raise DatasheetError("the configuration has no mux_ row")
    lines = ["| Row | Figure | Limit | Typical | Slow | Fast |", "|---|---|---|---|---|---|"]
    reasons = {}
    for row in rows:
        cells = []
        for corner in CORNERS:
            values = run.row_value(row["name"], corner)
            if values is None:
                reasons.setdefault(f"the row {row['name']} runs at {' and '.join(row_corners(row))} alone",
                                   []).append(row["name"])
                cells.append(NOT_RUN)
            else:
                worst = min(values) if "min" in row and "max" not in row else max(values)
                cells.append(f"{worst:.4g}")
        run.item("spec", row["name"])
        unit = f" ({row['unit']})" if row.get("unit") else ""
        lines.append(f"| {row['name']} | {row['about']}{unit} | {limit_words(row)} | " + " | ".join(cells) + " |")
    return lines + not_run_lines(reasons)


def modes_table(run):
    lines = ["| Case | Typical |", "|---|---|"]
    for words, names in MODES:
        values = [run.figure(name, "typical") for name in names]
        if any(value is None for value in values):
            raise DatasheetError(f"the logic bench did not run at typical, so '{words}' has no figure")
        lines.append(f"| {words} | " + ", ".join(f"{value:.2f}" for value in values) + " |")
    return lines


def flow_table(run):
    lines = ["| Figure | Limit | Value |", "|---|---|---|"]
    for words, name, digits in FLOW:
        limit = Figure(words, name, digits).limit_cell(run.configuration)
        lines.append(f"| {words} | {limit} | {run.figure(name, 'typical'):.{digits}f} |")
    lines.append(f"| whole IP, analog in lock at 1.0 GHz plus logic, at typical (mW) | at most 14 | "
                 f"{run.report_figure('ip_power_mw'):.2f} |")
    return lines


def layout_table(ring_core):
    drc = ring_core.item("drc", "ring_core")
    lvs = ring_core.item("lvs", "ring_core")
    for name, item in (("DRC", drc), ("LVS", lvs)):
        if item.get("status") != "pass":
            raise DatasheetError(f"ring_core's {name} item did not pass: {item.get('text')}")
    fastest = [single(ring_core.values.get(("range_high", corner), []), "range_high", corner) for corner in CORNERS]
    return ["| Figure | Value |", "|---|---|",
            f"| DRC, kit's KLayout deck | {drc['text']} |",
            f"| LVS against circuits/ring_core.spice | {lvs['text']} |",
            f"| area (um2) | {ring_core.report_figure('ring_core.area_um2'):.1f} |",
            f"| wiring capacitance, all nets (fF) | {ring_core.report_figure('ring_core.wiring_fF'):.1f} |",
            "| fastest band at 0.8 vdd, ring core alone, typical, slow, fast (MHz) | "
            + ", ".join(f"{value:.1f}" for value in fastest) + " |"]


def tables(run_name, gyrex, ring_core):
    return {
        "run": run_line(run_name, gyrex, ring_core),
        "modes": modes_table(gyrex),
        "model": corner_table(gyrex, MODEL),
        "loop": corner_table(gyrex, LOOP),
        "output": corner_table(gyrex, OUTPUT),
        "mux": mux_table(gyrex),
        "oscillator": corner_table(gyrex, OSCILLATOR),
        "noise": corner_table(gyrex, NOISE),
        "layout": layout_table(ring_core),
        "blocks": corner_table(gyrex, BLOCKS),
        "powerdown": corner_table(gyrex, POWERDOWN),
        "flow": flow_table(gyrex),
    }


# the page

def fill(page, filled):
    """The page with the text between each table's markers replaced; every marker pair must be there once."""
    lines = page.splitlines()
    out, seen, index = [], [], 0
    while index < len(lines):
        line = lines[index]
        match = BEGIN.fullmatch(line.strip())
        if line.strip() == END:
            raise DatasheetError(f"line {index + 1}: an end marker without its table marker")
        if not match:
            out.append(line)
            index += 1
            continue
        name = match.group(1)
        if name not in filled:
            raise DatasheetError(f"line {index + 1}: no table is called {name}")
        if name in seen:
            raise DatasheetError(f"line {index + 1}: the table {name} is marked twice")
        try:
            end = next(at for at in range(index + 1, len(lines)) if lines[at].strip() in (END,)
                       or BEGIN.fullmatch(lines[at].strip()))
        except StopIteration:
            raise DatasheetError(f"line {index + 1}: the table {name} has no end marker") from None
        if lines[end].strip() != END:
            raise DatasheetError(f"line {index + 1}: the table {name} has no end marker before the next table")
        # blank lines keep the markers out of the table in every Markdown reader
        out += [line, ""] + filled[name] + ["", END]
        seen.append(name)
        index = end + 1
    missing = [name for name in filled if name not in seen]
    if missing:
        raise DatasheetError(f"the page has no marker for {', '.join(missing)}")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="the run that made the folders, as the page names it")
    parser.add_argument("--gyrex", default=str(ROOT / "build" / "signoff" / "gyrex"))
    parser.add_argument("--ring-core", default=str(ROOT / "build" / "signoff" / "ring_core"))
    parser.add_argument("--page", default=str(PAGE))
    parser.add_argument("--configuration", default=str(CONFIGURATION), help="the configuration that the run ran")
    parser.add_argument("--check", action="store_true",
                        help="report whether the page matches the run, and write nothing")
    arguments = parser.parse_args(argv)
    try:
        configuration = load_configuration(arguments.configuration)
        gyrex = Run(arguments.gyrex, configuration)
        ring_core = Run(arguments.ring_core, configuration)
        page = Path(arguments.page)
        if not page.exists():
            raise DatasheetError(f"{page} is missing")
        text = fill(page.read_text(), tables(arguments.run, gyrex, ring_core))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    if arguments.check:
        if text != page.read_text():
            print(f"datasheet: {page} differs from the run's tables", file=sys.stderr)
            return 1
        print(f"datasheet: {page} matches the run")
        return 0
    page.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
