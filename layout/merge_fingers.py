"""Merge the equal fingers of each extracted transistor into one instance with a multiplier.

Magic writes every drawn finger as its own transistor, so the ring core's 30 devices come out as 105, and every
one of them costs a model evaluation at each time step of every bench. Fingers with the same nets (drain and
source in either order), model and sizes, junction areas and perimeters taken in the same order, are written
once with m, which the kit's device multiplies exactly. Merging them as one device with ng instead lost about a
sixth of the drain capacitance in PSP, so fingers are never widened. Every other line, the wiring capacitance
included, is copied unchanged.

    python3 layout/merge_fingers.py EXTRACTED MERGED
"""

import re
import sys
from pathlib import Path

SIZES = ("w", "l", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
NUMBER = re.compile(r"^([0-9.eE+-]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class MergeError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise MergeError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def transistor(line):
    """Instance, nets, model and parameters of a transistor line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or "mos" not in words[5]:
        return None
    parameters = {}
    for word in words[6:]:
        name, equals, text = word.partition("=")
        if not equals:
            raise MergeError(f"transistor line with a bare word {word!r}: {line}")
        parameters[name.lower()] = text
    for name in SIZES:
        if name not in parameters:
            raise MergeError(f"transistor line without {name}: {line}")
        value(parameters[name])
    if "m" in parameters or "ng" in parameters:
        raise MergeError(f"transistor line already multiplied: {line}")
    return words[0], words[1:5], words[5], parameters


def finger_key(nets, model, parameters):
    """The same key for a finger and for its mirror image with drain and source exchanged."""
    drain, gate, source, bulk = nets
    others = tuple(sorted((name, text) for name, text in parameters.items() if name not in SIZES))
    forward = (drain, source) + tuple(value(parameters[name]) for name in SIZES)
    backward = (source, drain) + tuple(value(parameters[SWAPPED.get(name, name)]) for name in SIZES)
    return (gate, bulk, model, others, min(forward, backward))


def merge(text):
    """The netlist text with equal fingers written once with their count as m."""
    groups, lines = {}, []
    for line in text.splitlines():
        found = transistor(line)
        if found is None:
            lines.append(line)
            continue
        instance, nets, model, parameters = found
        key = finger_key(nets, model, parameters)
        if key in groups:
            groups[key][1] += 1
            continue
        groups[key] = [line, 1]
        lines.append(key)
    if not groups:
        raise MergeError("no transistor in the netlist")
    return "\n".join(line if isinstance(line, str) else f"{groups[line][0]} m={groups[line][1]}"
                     for line in lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    source = Path(argv[1])
    if not source.is_file():
        print(f"merge_fingers: no extracted netlist {source}", file=sys.stderr)
        return 1
    try:
        merged = merge(source.read_text())
    except MergeError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    Path(argv[2]).write_text(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
