# ============================================================================
# design.py                       Design point, corners and limits for the model
# ============================================================================

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import kit as kits

HERE = Path(__file__).resolve().parent
DESIGN = HERE / "design.toml"
LIMITS = HERE.parent.parent / "signoff" / "zcbc_stage.limits.toml"

# Accepted range of every input, so that a slip of unit or sign is refused.
RANGES = {
    "capacitors.c1_pf": (0.05, 20.0),
    "capacitors.c2_pf": (0.05, 20.0),
    "capacitors.cp_pf": (0.0, 5.0),
    "capacitors.load_pf": (0.0, 20.0),
    "capacitors.wiring_pf": (0.0, 5.0),
    "loop.k": (0.5, 20.0),
    "loop.tail_ua": (1.0, 2000.0),
    "loop.gm_over_id": (1.0, 30.0),
    "loop.slope_factor": (1.0, 2.0),
    "loop.delta_mv": (0.01, 50.0),
    "loop.standing_ua": (0.0, 500.0),
    "loop.early_v": (0.1, 100.0),
    "loop.mirror_gate_ff": (1.0, 5000.0),
    "loop.vx_mirror_gate_ff": (1.0, 5000.0),
    "loop.vx_mirror_bias_ua": (0.1, 2000.0),
    "loop.gamma": (0.3, 2.0),
    "loop.mirror_gm_ratio": (0.0, 5.0),
    "detector.delay_temp_exponent": (0.0, 3.0),
    "detector.noise_uv_at_vx": (0.0, 1000.0),
    "timing.transfer_window_ns": (1.0, 100.0),
    "timing.period_ns": (1.0, 1000.0),
    "trim.steps": (1, 255),
    "trim.step_mv": (0.01, 10.0),
    "systematic.top_plate_mv": (-50.0, 50.0),
    "systematic.autozero_mv": (-50.0, 50.0),
    "systematic.turn_off_kick_mv": (-50.0, 50.0),
    "random.offset_3sigma_mv": (0.0, 50.0),
    "power.supply_v": (0.5, 5.0),
    "power.comparators_uw": (0.0, 10000.0),
    "power.clocks_uw": (0.0, 10000.0),
    "power.detector_uw": (0.0, 10000.0),
    "power.strings_uw": (0.0, 10000.0),
    "targets.noise_uv": (1.0, 10000.0),
}
DELAY_RANGE_NS = (0.001, 5.0)
PROCESSES = ("tt", "ff", "ss")
MECHANISMS = ("null_only", "both")


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    cap: str


def _read_toml(path, what):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ModelError(f"the {what} {path} is missing") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as problem:
        raise ModelError(f"the {what} {path} cannot be read: {problem}") from None


def _number(table, key):
    section, name = key.split(".")
    try:
        value = table[section][name]
    except (KeyError, TypeError):
        raise ModelError(f"{key} is missing from the design") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{key} = {value!r} is not a number")
    low, high = RANGES[key]
    if not low <= value <= high:
        raise ModelError(f"{key} = {value} is outside {low} to {high}")
    return float(value)


def load_design(path=DESIGN):
    """The design point as {'section.name': value}, every value checked."""
    table = _read_toml(path, "design")
    design = {key: _number(table, key) for key in RANGES}
    delays = table.get("detector", {}).get("delay_ns")
    if not isinstance(delays, dict) or set(delays) != set(PROCESSES):
        raise ModelError(f"detector.delay_ns must give the delay at each of {', '.join(PROCESSES)}")
    for process, value in delays.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ModelError(f"detector.delay_ns.{process} = {value!r} is not a number")
        if not DELAY_RANGE_NS[0] <= value <= DELAY_RANGE_NS[1]:
            raise ModelError(f"detector.delay_ns.{process} = {value} is outside {DELAY_RANGE_NS[0]} to {DELAY_RANGE_NS[1]}")
        design[f"detector.delay_ns.{process}"] = float(value)
    mechanism = table.get("trim", {}).get("mechanism")
    if mechanism not in MECHANISMS:
        raise ModelError(f"trim.mechanism = {mechanism!r} is not one of {', '.join(MECHANISMS)}")
    design["trim.mechanism"] = mechanism
    if design["trim.steps"] != int(design["trim.steps"]):
        raise ModelError(f"trim.steps = {design['trim.steps']} is not a whole number")
    return design


def load_corners(path=LIMITS):
    table = _read_toml(path, "specification")
    entries = table.get("corner")
    if not isinstance(entries, list) or not entries:
        raise ModelError(f"the specification {path} names no corner")
    corners = []
    for entry in entries:
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["temp"]), str(entry.get("cap", "typ")))
        except (KeyError, TypeError, ValueError):
            raise ModelError(f"a corner of {path} lacks a name, process or temperature: {entry!r}") from None
        if corner.process not in PROCESSES:
            raise ModelError(f"corner {corner.name} has process {corner.process!r}, not one of {', '.join(PROCESSES)}")
        if not -55.0 <= corner.temp <= 150.0:
            raise ModelError(f"corner {corner.name} is at {corner.temp} C, outside -55 C to 150 C")
        corners.append(corner)
    return corners


def load_limits(path=LIMITS):
    """{row name: (min or None, max or None)} of the specification's binding rows."""
    table = _read_toml(path, "specification")
    return {row["name"]: (row.get("min"), row.get("max")) for row in table.get("spec", []) if not row.get("stretch")}


def _kit_model(kit, name, what):
    path = (kit or kits.default()).models / name
    try:
        return path, path.read_text()
    except OSError as problem:
        raise ModelError(f"cannot read the kit's {what}: {problem}") from None


def kit_capacitor_corners(kit=None):
    """{'typ': 1.0, 'bcs': 0.9, 'wcs': 1.1}: the MIM area term of each corner, over typical."""
    path, text = _kit_model(kit, "cornerCAP.lib", "capacitor corners")
    found = {}
    for name in ("typ", "bcs", "wcs"):
        match = re.search(rf"^\.LIB cap_{name}\s*$.*?^\.param cap_carea\s*=\s*(?:([0-9.]+)\*)?([0-9.eE+-]+)",
                          text, re.M | re.S | re.I)
        if not match:
            raise ModelError(f"the kit's {path} has no cap_carea for cap_{name}")
        found[name] = (float(match[1]) if match[1] else 1.0, float(match[2]))
    typical = found["typ"][0] * found["typ"][1]
    return {name: factor * value / typical for name, (factor, value) in found.items()}


def kit_capacitor_mismatch(kit=None):
    """Relative sigma of one cap_cmim times the square root of its area in um2."""
    path, text = _kit_model(kit, "capacitors_mod_mismatch.lib", "capacitor mismatch")
    match = re.search(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)", text)
    if not match:
        raise ModelError(f"the kit's {path} gives no cap_cmim area mismatch")
    return float(match[1])
