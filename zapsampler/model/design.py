# ============================================================================
# design.py                       Design point, corners and limits for the model
# ============================================================================

import math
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
    "loop.standing_ua": (0.0, 500.0),
    "loop.early_v": (0.1, 100.0),
    "loop.mirror_vsg_v": (0.05, 1.2),
    "loop.mirror_gate_ff": (1.0, 5000.0),
    "loop.mirror_id_over_gm_mv": (10.0, 500.0),
    "loop.vx_mirror_gate_ff": (1.0, 5000.0),
    "loop.vx_mirror_bias_ua": (0.1, 2000.0),
    "loop.vx_mirror_id_over_gm_mv": (10.0, 500.0),
    "loop.switch_off_ns": (0.0, 5.0),
    "loop.gamma": (0.3, 2.0),
    "loop.mirror_gm_ratio": (0.0, 5.0),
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

# Values given for each corner by name, and the range of each value.
CORNER_TABLES = {
    "ccb.null_mv": (-50.0, 50.0),
    "ccb.gain_ua_mv": (0.01, 100.0),
}
SLOPE_RANGE_MV_NS = (0.01, 10000.0)
OVERSHOOT_RANGE_MV = (0.0, 1000.0)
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
    return _checked(key, value, RANGES[key])


def _checked(key, value, limits):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{key} = {value!r} is not a number")
    low, high = limits
    if not low <= value <= high:
        raise ModelError(f"{key} = {value} is outside {low} to {high}")
    return float(value)


def _entry(table, key):
    section, name = key.split(".")
    entries = table.get(section)
    return entries.get(name) if isinstance(entries, dict) else None


def _table(table, key):
    entries = _entry(table, key)
    if not isinstance(entries, dict) or not entries:
        raise ModelError(f"{key} must give a value for each corner by name")
    return entries


def _corner_tables(table, design):
    """Per-corner values and the detector's overshoot table, every one checked."""
    names = {}
    for key, limits in CORNER_TABLES.items():
        entries = _table(table, key)
        names[key] = set(entries)
        for corner, value in entries.items():
            design[f"{key}.{corner}"] = _checked(f"{key}.{corner}", value, limits)

    slopes = _entry(table, "detector.slopes_mv_ns")
    if not isinstance(slopes, list) or len(slopes) < 2:
        raise ModelError("detector.slopes_mv_ns must list two slopes or more")
    slopes = [_checked(f"detector.slopes_mv_ns[{index}]", value, SLOPE_RANGE_MV_NS) for index, value in enumerate(slopes)]
    if any(later <= earlier for earlier, later in zip(slopes, slopes[1:])):
        raise ModelError(f"detector.slopes_mv_ns = {slopes} does not rise")
    design["detector.slopes_mv_ns"] = tuple(slopes)
    overshoots = _table(table, "detector.overshoot_mv")
    names["detector.overshoot_mv"] = set(overshoots)
    for corner, values in overshoots.items():
        key = f"detector.overshoot_mv.{corner}"
        if not isinstance(values, list) or len(values) != len(slopes):
            raise ModelError(f"{key} must list {len(slopes)} overshoots, one a slope")
        design[key] = tuple(_checked(f"{key}[{index}]", value, OVERSHOOT_RANGE_MV) for index, value in enumerate(values))

    first, *others = names
    for key in others:
        if names[key] != names[first]:
            odd = sorted(names[key] ^ names[first])
            raise ModelError(f"{key} and {first} name different corners ({', '.join(odd)})")


def load_design(path=DESIGN):
    """The design point as {'section.name': value}, every value checked; per-corner values as 'section.name.corner'."""
    table = _read_toml(path, "design")
    design = {key: _number(table, key) for key in RANGES}
    _corner_tables(table, design)
    mechanism = table.get("trim", {}).get("mechanism")
    if mechanism not in MECHANISMS:
        raise ModelError(f"trim.mechanism = {mechanism!r} is not one of {', '.join(MECHANISMS)}")
    design["trim.mechanism"] = mechanism
    if design["trim.steps"] != int(design["trim.steps"]):
        raise ModelError(f"trim.steps = {design['trim.steps']} is not a whole number")
    return design


def corner_value(point, key, corner):
    """A per-corner design value, refused for a corner the design does not give."""
    try:
        return point[f"{key}.{corner.name}"]
    except KeyError:
        raise ModelError(f"the design gives no {key} for corner {corner.name}") from None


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


# ----------------------------------------------------------------------------
# rppd resistor of the kit
# ----------------------------------------------------------------------------

RESISTOR_SETTINGS = ("typ", "bcs", "wcs")

# The hand value of an rppd follows the kit's subcircuit in these forms only.
RPPD_FORMS = {
    "leff": "(b+1)*l+(2/kappa*weff+ps)*b",
    "rz": "rzspec/w-(postsim>0)*rqrc/w",
}
RPPD_INSTANCE = {"l": "leff", "w": "weff"}
RPPD_CARD = {"rsh": "rsh_rppd", "rc": "rz"}

# r3_cmc terms that the hand value leaves out, so the kit must leave them at zero.
RPPD_UNUSED = ("xl", "xlw", "nwxw", "wexw", "fdxwinf", "rcw", "tc1w", "tc2w", "tc1l", "tc2l", "tc1wl", "tc2wl")


@dataclass(frozen=True)
class RppdModel:
    """The kit's rppd at one res setting, lengths in um."""

    sheet: float
    width_offset: float
    model_width_offset: float
    kappa: float
    end: float
    tc1: float
    tc2: float
    end_tc1: float
    end_tc2: float
    tnom: float

    def resistance(self, w, l, bends=0, bend_space=0.18, temp=27.0):
        """One device at zero bias in ohm, as the kit's subcircuit gives it before extraction."""
        width = w + self.width_offset
        length = (bends + 1) * l + (2 / self.kappa * width + bend_space) * bends
        rise = temp - self.tnom
        body = self.sheet * length / (width + self.model_width_offset) * (1 + rise * (self.tc1 + rise * self.tc2))
        ends = 2 * self.end / w * (1 + rise * (self.end_tc1 + rise * self.end_tc2))
        return body + ends


def _spice_lines(text):
    """Logical lines, continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _assignments(line):
    return {name.lower(): value for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line)}


def _plain(path, table, name, what):
    try:
        text = table[name]
    except KeyError:
        raise ModelError(f"the kit's {path} gives no {name} for {what}") from None
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ModelError(f"the kit's {path} gives {name} = {text} for {what}, not a number")
    return value


def kit_rppd(setting, kit=None):
    """The kit's rppd at res setting 'typ', 'bcs' or 'wcs'."""
    if setting not in RESISTOR_SETTINGS:
        raise ModelError(f"res setting {setting!r} is not one of {', '.join(RESISTOR_SETTINGS)}")
    corner_path, corner_text = _kit_model(kit, "cornerRES.lib", "resistor corners")
    section = re.search(rf"^\.LIB\s+res_{setting}\s*$(.*?)^\.ENDL\s+res_{setting}\s*$", corner_text, re.M | re.S | re.I)
    if not section:
        raise ModelError(f"the kit's {corner_path} has no section res_{setting}")
    sheet = None
    included = None
    for line in _spice_lines(section[1]):
        words = line.split()
        if words[0].lower() == ".param":
            found = _assignments(line)
            if "rsh_rppd" in found:
                sheet = _plain(corner_path, found, "rsh_rppd", f"res_{setting}")
        elif words[0].lower() == ".include" and len(words) == 2:
            included = words[1].strip("'\"")
    if sheet is None:
        raise ModelError(f"the kit's {corner_path} gives no rsh_rppd in res_{setting}")
    if included is None:
        raise ModelError(f"the kit's {corner_path} includes no model file in res_{setting}")

    # subcircuit, its instance and its model card
    path, text = _kit_model(kit, included, "resistor models")
    body = re.search(r"^\.subckt\s+rppd\s.*?^\.ends\s+rppd\b", text, re.M | re.S | re.I)
    if not body:
        raise ModelError(f"the kit's {path} has no rppd subcircuit")
    params, instance, card, card_name = {}, None, {}, None
    for line in _spice_lines(body[0]):
        words = line.split()
        head = words[0].lower()
        if head == ".param":
            params.update(_assignments(line))
        elif head == ".model":
            if len(words) < 3 or words[2].lower() != "r3_cmc":
                raise ModelError(f"the kit's {path} gives rppd a model card that is not r3_cmc: {line[:60]}")
            card_name = words[1].lower()
            card = _assignments(line)
        elif head.startswith("n") and instance is None:
            instance = line
    if instance is None or card_name is None:
        raise ModelError(f"the kit's {path} has no r3_cmc device and model card in its rppd subcircuit")
    terms = _assignments(instance)
    names = [word for word in instance.split()[1:] if "=" not in word]
    if not names or names[-1].lower() != card_name:
        raise ModelError(f"the kit's {path} rppd device does not use its model card {card_name}")

    # forms that the hand value follows
    for name, form in RPPD_FORMS.items():
        if params.get(name, "").replace(" ", "") != form:
            raise ModelError(f"the kit's {path} gives rppd {name} = {params.get(name)}, not {form}")
    for name, expected in RPPD_INSTANCE.items():
        if terms.get(name, "").lower() != expected:
            raise ModelError(f"the kit's {path} rppd device has {name} = {terms.get(name)}, not {expected}")
    for name, expected in RPPD_CARD.items():
        if card.get(name, "").lower() != expected:
            raise ModelError(f"the kit's {path} rppd model card has {name} = {card.get(name)}, not {expected}")
    for name in RPPD_UNUSED:
        if name in card and _plain(path, card, name, "the rppd model card") != 0:
            raise ModelError(f"the kit's {path} rppd model card sets {name}, which the hand value leaves out")
    offset = re.fullmatch(r"w\+([0-9.]+(?:e[+-]?[0-9]+)?)", params.get("weff", "").replace(" ", ""), re.I)
    if not offset:
        raise ModelError(f"the kit's {path} gives rppd weff = {params.get('weff')}, not w plus an offset")

    # tc2rc and tnom may be left at their r3_cmc defaults
    card.setdefault("tc2rc", "0")
    card.setdefault("tnom", "27")
    what = "the rppd model card"
    return RppdModel(
        sheet=sheet,
        width_offset=float(offset[1]) * 1e6,
        model_width_offset=_plain(path, card, "xw", what),
        kappa=_plain(path, params, "kappa", "the rppd subcircuit"),
        end=_plain(path, params, "rzspec", "the rppd subcircuit") * 1e6,
        tc1=_plain(path, card, "tc1", what),
        tc2=_plain(path, card, "tc2", what),
        end_tc1=_plain(path, card, "tc1rc", what),
        end_tc2=_plain(path, card, "tc2rc", what),
        tnom=_plain(path, card, "tnom", what),
    )
