"""Development bench: the closed loop with chosen blocks behavioural, at typical.

Not part of the product. Used to close the loop on behavioural blocks first and then swap each block for its
transistors one at a time:  python3 dev/swap.py --transistors pfd,charge_pump
"""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import loop  # noqa: E402

BLOCKS = ["bias", "pfd", "charge_pump", "loop_filter", "ring_control", "ring_core", "clock_buffer",
          "prescaler", "divider", "window_comparator"]

HEADER = """\
* typical
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.temp 25
.param vdd=1.2
"""


def subcircuits(text):
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\w+).*?^\.ends\b[^\n]*\n", text, re.M | re.S | re.I):
        found[match.group(1).lower()] = match.group(0)
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--transistors", default="", help="blocks to take from circuits/, comma separated")
    parser.add_argument("--folder", default="build/dev/swap")
    args = parser.parse_args()
    chosen = [name for name in args.transistors.split(",") if name]
    unknown = set(chosen) - set(BLOCKS)
    if unknown:
        parser.error("unknown blocks: " + ", ".join(sorted(unknown)))

    behavioural_text = (ROOT / "dev" / "behavioural.spice").read_text()
    behavioural = subcircuits(behavioural_text)
    models = "\n".join(line for line in behavioural_text.splitlines() if line.startswith(".model"))
    netlist = [models]
    for name in BLOCKS:
        if name in chosen:
            netlist.append((ROOT / "circuits" / f"{name}.spice").read_text())
        else:
            netlist.append(behavioural[name])

    folder = ROOT / args.folder
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (folder / "header.spice").write_text(HEADER.format(models=kit / "models"))
    (folder / "cells.spice").write_text("\n".join(netlist))
    (folder / ".spiceinit").write_text(
        "set num_threads=1\n" + "".join(f"osdi {kit}/osdi/{name}.osdi\n" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")))
    os.environ.update(SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                      SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.2", SIGNOFF_CORNER="typical", SIGNOFF_TEMP="25")
    return loop.main([])


if __name__ == "__main__":
    sys.exit(main())
