# ============================================================================
# rppd.py                         rppd bench against the kit's hand value
# ============================================================================

import math
import os
import re
import sys
from pathlib import Path

from .. import cells
from ..model import design

# Figure prefix of the bench and the cell that it measures
CELLS = {"s": "rppd_s", "m": "rppd_m", "l": "rppd_l"}
TEMP_RANGE = (-55.0, 150.0)
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class MeasureError(ValueError):
    pass


def read_log(path, prefixes=tuple(CELLS)):
    """{prefix: resistance in ohm} from the bench's lines 'PREFIX_r_ohm = VALUE'."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise MeasureError(f"cannot read the bench output {path}: {problem}") from None
    wanted = {f"{prefix}_r_ohm": prefix for prefix in prefixes}
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match[1] not in wanted:
            continue
        name, prefix = match[1], wanted[match[1]]
        if prefix in found:
            raise MeasureError(f"{path} gives {name} twice")
        try:
            value = float(match[2])
        except ValueError:
            raise MeasureError(f"{path} gives {name} = {match[2]}, not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{path} gives {name} = {match[2]}, not a positive resistance")
        found[prefix] = value
    missing = [f"{prefix}_r_ohm" for prefix in prefixes if prefix not in found]
    if missing:
        raise MeasureError(f"{path} gives no {', '.join(missing)}")
    return found


def corner(environ):
    """(res setting, temperature in C) of the run, from signoff's variables."""
    setting = environ.get("SIGNOFF_RES")
    if not setting:
        raise MeasureError("SIGNOFF_RES is not set, so the corner's resistor setting is unknown")
    text = environ.get("SIGNOFF_TEMP")
    try:
        temp = float(text)
    except (TypeError, ValueError):
        raise MeasureError(f"SIGNOFF_TEMP = {text!r} is not a temperature") from None
    if not TEMP_RANGE[0] <= temp <= TEMP_RANGE[1]:
        raise MeasureError(f"SIGNOFF_TEMP = {temp:g} C is outside {TEMP_RANGE[0]:g} C to {TEMP_RANGE[1]:g} C")
    return setting, temp


def hand_resistance(cell, model, temp):
    """Resistance from A to B of an Rppd cell, its segments in series, in ohm."""
    return cell.segments * model.resistance(cell.w, cell.l, cell.bends, cell.bend_space, temp)


def figures(measured, setting, temp, kit=None):
    """[(name, value)] for each measured cell: its hand value and its error against it."""
    model = design.kit_rppd(setting, kit)
    primitives = cells.primitives()
    printed = []
    for prefix, value in measured.items():
        hand = hand_resistance(primitives[CELLS[prefix]], model, temp)
        printed.append((f"{prefix}_hand_ohm", hand))
        printed.append((f"{prefix}_error_pct", 100 * (value / hand - 1)))
    return printed


def main(environ=None):
    environ = os.environ if environ is None else environ
    try:
        folder = environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set, so the bench output cannot be found")
        setting, temp = corner(environ)
        printed = figures(read_log(Path(folder) / "run.log"), setting, temp)
    except (MeasureError, design.ModelError) as problem:
        print(f"rppd: {problem}", file=sys.stderr)
        return 1
    for name, value in printed:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
