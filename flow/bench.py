"""The control logic through the stock OpenROAD flow for ihp-sg13g2, and the routed block's figures."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "gyrex_control.sdc"
REPORT_SCRIPT = ROOT / "flow" / "report.tcl"
DESIGN = "gyrex_control"
PLATFORM = "ihp-sg13g2"
VARIANT = "base"
LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
           "typical": "sg13g2_stdcell_typ_1p20V_25C.lib"}
TIMING_CORNERS = ("slow", "fast")
GRAY_BITS = 4
FLOW_OUTPUTS = ("6_final.odb", "6_final.spef", "6_final.v", "6_final.gds")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


# readers of the flow's reports
def drc_violations(text):
    """Count of detailed routing's DRC violations in its report (5_route_drc.rpt), each one a 'violation type:'
    line followed by indented detail lines."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not line[0].isspace() or count == 0:
            raise FlowError(f"DRC report line {number} is not part of a violation: '{line.strip()}'")
    return count


def route_log_violations(text):
    """Violations that detailed routing counted after its last iteration."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", text, re.MULTILINE)
    if not counts:
        raise FlowError("the routing log gives no count of violations")
    return int(counts[-1])


def sections(text):
    """A report session's output cut at its '== NAME' lines. The session must have reached '== end'."""
    found = {}
    name = None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            if name in found:
                raise FlowError(f"section '{name}' appears twice")
            found[name] = []
        elif name is not None and line.strip():
            found[name].append(line.strip())
    if "end" not in found:
        raise FlowError("the report session stopped before its end")
    return found


def section(found, name):
    if name not in found:
        raise FlowError(f"the report session has no '{name}' section")
    return found[name]


def worst_slack(lines):
    """(setup, hold) in ns from report_worst_slack -max and -min."""
    slack = {}
    for line in lines:
        match = re.fullmatch(rf"worst slack (max|min) ({NUMBER})", line)
        if not match:
            raise FlowError(f"unparsed slack line '{line}'")
        if match.group(1) in slack:
            raise FlowError(f"two worst {match.group(1)} slacks")
        slack[match.group(1)] = float(match.group(2))
    if set(slack) != {"max", "min"}:
        raise FlowError(f"worst slack lines give {sorted(slack)}, not max and min")
    return slack["max"], slack["min"]


def gray_skew(lines, bits=GRAY_BITS):
    """Spread of the Gray bits' arrivals at their sampling flops: latest late less earliest early, in ns."""
    early, late = {}, {}
    for line in lines:
        match = re.fullmatch(rf"(\S*gray_meta\[(\d+)\]\S*/D) ({NUMBER}) ({NUMBER})", line)
        if not match:
            raise FlowError(f"unparsed Gray arrival line '{line}'")
        bit = int(match.group(2))
        if bit in early:
            raise FlowError(f"Gray bit {bit} appears twice")
        early[bit], late[bit] = float(match.group(3)), float(match.group(4))
        if late[bit] < early[bit]:
            raise FlowError(f"Gray bit {bit} arrives late before it arrives early")
    if sorted(early) != list(range(bits)):
        raise FlowError(f"Gray arrivals for bits {sorted(early)}, not 0 to {bits - 1}")
    return max(late.values()) - min(early.values())


def total_power_w(lines):
    """Total power in watts from report_power's Total row."""
    totals = [line for line in lines if line.split()[0] == "Total"]
    if len(totals) != 1:
        raise FlowError(f"report_power has {len(totals)} Total rows")
    match = re.fullmatch(rf"Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%", totals[0])
    if not match:
        raise FlowError(f"unparsed Total row '{totals[0]}'")
    internal, switching, leakage, total = (float(value) for value in match.groups())
    if abs(internal + switching + leakage - total) > 1e-3 * max(total, 1e-12):
        raise FlowError(f"report_power's Total {total} W is not the sum of its parts")
    return total


def design_area(lines):
    """(area in um^2, utilisation in %) from report_design_area."""
    if len(lines) != 1:
        raise FlowError(f"design area section has {len(lines)} lines")
    match = re.fullmatch(rf"Design area ({NUMBER}) um\^2 ({NUMBER})% utilization\.", lines[0])
    if not match:
        raise FlowError(f"unparsed design area '{lines[0]}'")
    return float(match.group(1)), float(match.group(2))


def counted(lines, name):
    """The number of a 'NAME N' line that stands alone in its section."""
    if len(lines) != 1:
        raise FlowError(f"section {name} has {len(lines)} lines")
    match = re.fullmatch(rf"{name} (\d+)", lines[0])
    if not match:
        raise FlowError(f"unparsed {name} line '{lines[0]}'")
    return int(match.group(1))


def antenna_violations(lines):
    """(net, pin) violations from check_antennas."""
    found = {}
    for line in lines:
        match = re.fullmatch(r"\[INFO ANT-000[12]\] Found (\d+) (net|pin) violations\.", line)
        if not match:
            raise FlowError(f"unparsed antenna line '{line}'")
        if match.group(2) in found:
            raise FlowError(f"two antenna counts of {match.group(2)} violations")
        found[match.group(2)] = int(match.group(1))
    if set(found) != {"net", "pin"}:
        raise FlowError(f"antenna counts give {sorted(found)}, not net and pin")
    return found["net"], found["pin"]


# runs
def tool(name):
    path = shutil.which(name)
    if path is None:
        raise FlowError(f"{name} is not installed")
    return path


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the OpenROAD flow")
    platform = Path(home) / "platforms" / PLATFORM
    if not platform.is_dir():
        raise FlowError(f"the flow has no {PLATFORM} platform")
    return Path(home)


def flow_environment():
    """The caller's environment without an outer make's job server and flags."""
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    environment["GYREX_SDC"] = str(SDC)
    return environment


def flow_folder(work, kind):
    """One of the flow's results, reports or logs folders for this design under work."""
    return Path(work).resolve() / "flow" / kind / PLATFORM / DESIGN / VARIANT


def run_flow(work, cores):
    """The stock flow from RTL to the routed block's final reports. Returns the results folder."""
    home = flow_home()
    for name in ("openroad", "yosys", "klayout", "make"):
        tool(name)
    work = Path(work).resolve()
    shutil.rmtree(work / "flow", ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    command = ["make", "-C", str(home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work / 'flow'}",
               f"FLOW_VARIANT={VARIANT}", f"FLOW_ROOT={ROOT}", f"NUM_CORES={cores}", "finish"]
    with log.open("w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=flow_environment())
    results = flow_folder(work, "results")
    missing = [name for name in FLOW_OUTPUTS if not (results / name).is_file()]
    if result.returncode != 0 or missing:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-15:])
        raise FlowError(f"the flow stopped (exit {result.returncode}, missing {missing or 'nothing'}), "
                        f"see {log}:\n{tail}")
    return results


def report_session(results, kind, corner, work):
    """One OpenROAD session of flow/report.tcl, its output cut into sections."""
    liberty = flow_home() / "platforms" / PLATFORM / "lib" / LIBERTY[corner]
    if not liberty.is_file():
        raise FlowError(f"no {corner} Liberty at {liberty}")
    environment = flow_environment()
    environment.update({"GYREX_RESULTS": str(results), "GYREX_LIBERTY": str(liberty), "GYREX_REPORT": kind})
    result = subprocess.run([tool("openroad"), "-no_init", "-no_splash", "-exit", str(REPORT_SCRIPT)],
                            capture_output=True, text=True, env=environment, cwd=work)
    (Path(work) / f"report_{kind}_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"the {kind} session at {corner} failed (exit {result.returncode}):\n{result.stderr[-2000:]}")
    return sections(result.stdout)


def work_folder():
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m flow.bench")
    parser.add_argument("--cores", type=int, default=1, help="threads of the flow's own tools")
    arguments = parser.parse_args(argv)
    try:
        work = work_folder()
        start = time.monotonic()
        results = run_flow(work, arguments.cores)
        print(f"# flow from RTL to routed block in {time.monotonic() - start:.0f} s on {arguments.cores} core(s)")

        drc_report = flow_folder(work, "reports") / "5_route_drc.rpt"
        route_log = flow_folder(work, "logs") / "5_2_route.log"
        for path in (drc_report, route_log):
            if not path.is_file():
                raise FlowError(f"the flow left no {path.name}")
        drc = drc_violations(drc_report.read_text())
        logged = route_log_violations(route_log.read_text())
        if drc != logged:
            raise FlowError(f"the DRC report lists {drc} violations but the routing log counts {logged}")

        layout = report_session(results, "layout", "typical", work)
        net_antennas, pin_antennas = antenna_violations(section(layout, "antennas"))
        unrouted = counted(section(layout, "routing"), "unrouted")
        print(f"drc_violations = {drc}")
        print(f"antenna_violations = {net_antennas}")
        print(f"# antenna pin violations {pin_antennas}")
        print(f"unrouted_nets = {unrouted}")
        print(f"violations = {drc + net_antennas + unrouted}")

        setups, holds, skews = [], [], []
        for corner in TIMING_CORNERS:
            timing = report_session(results, "timing", corner, work)
            warnings = section(timing, "check_setup")
            for line in warnings:
                print(f"# check_setup at {corner}: {line}")
            if warnings:
                raise FlowError(f"check_setup at {corner} is not clean")
            setup, hold = worst_slack(section(timing, "worst_slack"))
            skew = gray_skew(section(timing, "gray_arrival"))
            print(f"setup_slack_{corner}_ns = {setup:.4f}")
            print(f"hold_slack_{corner}_ns = {hold:.4f}")
            print(f"gray_skew_{corner}_ns = {skew:.4f}")
            setups.append(setup)
            holds.append(hold)
            skews.append(skew)
        print(f"setup_slack_ns = {min(setups):.4f}")
        print(f"hold_slack_ns = {min(holds):.4f}")
        print(f"gray_skew_ns = {max(skews):.4f}")

        area, utilisation = design_area(section(layout, "area"))
        print("# power at typical, 50 MHz on clk and fb, inputs toggling in 10% of reference cycles")
        print(f"power_mw = {total_power_w(section(layout, 'power')) * 1e3:.4f}")
        print(f"cells = {counted(section(layout, 'cells'), 'cells')}")
        print(f"area_um2 = {area:.0f}")
        print(f"utilisation_pct = {utilisation:.1f}")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
