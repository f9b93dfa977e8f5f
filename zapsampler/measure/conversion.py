# ============================================================================
# conversion.py                   Conversion bench driver and residue figures
# ============================================================================

import argparse
import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from .. import kit
from . import codes

VREF_MV      = 600.0
THRESHOLD_MV = VREF_MV / 4
POINTS       = tuple(range(1, 13))
FIELDS       = ("point", "vin_mv", "decision", "vres_mv", "end_ns", "end_ua")
PARAMETER    = "trim_code"
TEMPLATE     = Path("benches/conversion.sp")
CODES        = Path("signoff/trim_codes.csv")
DECK         = "conversion.sp"
LOG          = "run.log"

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
FORMAT = "conversion point=N vin_mv=X decision=D vres_mv=Y end_ns=T end_ua=I"
STRESS = re.compile(r"^stress\b(.*)$")
STRESS_FORMAT = "stress gate_v=V"

# ngspice goes on after many of these and still exits with status 0
NGSPICE_ERROR = re.compile(
    r"^\s*(error|fatal)\b|error on line|timestep too small|simulation\(s\) aborted|no such command|"
    r"could not find|unable to open|undefined parameter|unknown (subckt|model|device)|"
    r"too (few|many) parameters|\bmeas(ure)?\b.*\bfailed", re.I)


class MeasureError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Point:
    point: int
    vin_mv: float
    decision: int
    vres_mv: float
    end_ns: float
    end_ua: float

    @property
    def error_mv(self):
        """Residue against the ideal 2 Vin - D Vref."""
        return self.vres_mv - (2 * self.vin_mv - self.decision * VREF_MV)


# ----------------------------------------------------------------------------
# Printout
# ----------------------------------------------------------------------------

def _number(text, name, where):
    if not NUMBER.fullmatch(text):
        raise MeasureError(f"{where}: {name} = {text}, not a number")
    value = float(text)
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {name} = {text}, not a finite number")
    return value


def decisions(vin_mv):
    """Decisions of the ideal sub-ADC; either neighbour exactly at a threshold."""
    if vin_mv > THRESHOLD_MV:
        return (1,)
    if vin_mv == THRESHOLD_MV:
        return (0, 1)
    if vin_mv > -THRESHOLD_MV:
        return (0,)
    if vin_mv == -THRESHOLD_MV:
        return (-1, 0)
    return (-1,)


def parse_point(line, where):
    """A Point from one line 'conversion point=N vin_mv=X decision=D vres_mv=Y end_ns=T end_ua=I'."""
    words = line.split()
    if not words or words[0] != "conversion":
        raise MeasureError(f"{where} is not a conversion point: {line.strip()!r}")
    given = {}
    for word in words[1:]:
        name, equals, text = word.partition("=")
        if not equals or name not in FIELDS:
            raise MeasureError(f"{where}: {word!r} is not one of the fields {', '.join(FIELDS)}")
        if name in given:
            raise MeasureError(f"{where} gives {name} twice")
        given[name] = text
    missing = [name for name in FIELDS if name not in given]
    if missing:
        raise MeasureError(f"{where} gives no {', '.join(missing)} (the format is {FORMAT!r})")

    if not re.fullmatch(r"\d+", given["point"]):
        raise MeasureError(f"{where}: point = {given['point']}, not a point number")
    values = {name: _number(given[name], name, where) for name in FIELDS[1:]}
    decision = values["decision"]
    if decision not in (-1, 0, 1):
        raise MeasureError(f"{where}: decision = {given['decision']}, not -1, 0 or 1")
    if decision not in decisions(values["vin_mv"]):
        wanted = " or ".join(map(str, decisions(values["vin_mv"])))
        raise MeasureError(f"{where}: decision {decision:g} at vin_mv = {given['vin_mv']}, "
                           f"where the ideal sub-ADC decides {wanted}")
    values["decision"] = int(decision)
    return Point(int(given["point"]), **values)


def ngspice_errors(text):
    return [line.strip() for line in text.splitlines() if NGSPICE_ERROR.search(line)]


def read_points(text, source):
    """The points 1 to 12 of a printout, each exactly once, in order."""
    found, lines = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        if line.split()[:1] != ["conversion"]:
            continue
        where = f"{source} line {number}"
        point = parse_point(line, where)
        if point.point not in POINTS:
            raise MeasureError(f"{where}: point {point.point} is outside {POINTS[0]} to {POINTS[-1]}")
        if point.point in found:
            raise MeasureError(f"{source} gives point {point.point} twice, on lines {lines[point.point]} and {number}")
        found[point.point], lines[point.point] = point, number
    missing = [str(number) for number in POINTS if number not in found]
    if missing:
        raise MeasureError(f"{source} gives no conversion point {', '.join(missing)}")
    return [found[number] for number in POINTS]


def read_stress(text, source):
    """The largest gate-to-channel voltage of the bootstrapped devices, from its one line 'stress gate_v=V'."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        match = STRESS.match(line.strip())
        if not match:
            continue
        where = f"{source} line {number}"
        words = match[1].split()
        if len(words) != 1 or not words[0].startswith("gate_v="):
            raise MeasureError(f"{where}: {line.strip()!r} is not {STRESS_FORMAT!r}")
        value = _number(words[0].partition("=")[2], "gate_v", where)
        if value < 0:
            raise MeasureError(f"{where}: gate_v = {value:g}, a gate-to-channel stress below zero")
        found.append(value)
    if len(found) != 1:
        raise MeasureError(f"{source} gives {len(found)} stress lines, not one ({STRESS_FORMAT!r})")
    return found[0]


def figures(points, stress):
    """[(name, value)]: largest |error|, error spread, latest end, largest end current, gate stress."""
    errors = [point.error_mv for point in points]
    return [
        ("error_mv",      max(abs(error) for error in errors)),
        ("spread_mv",     max(errors) - min(errors)),
        ("end_ns",        max(point.end_ns for point in points)),
        ("end_ua",        max(point.end_ua for point in points)),
        ("gate_stress_v", stress),
    ]


def reduce_log(path):
    """Figures from a conversion bench log, which must hold no ngspice error."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise MeasureError(f"cannot read the bench log {path}: {problem}") from None
    errors = ngspice_errors(text)
    if errors:
        raise MeasureError(f"{path} holds an ngspice error: {errors[0]}")
    return figures(read_points(text, path), read_stress(text, path))


# ----------------------------------------------------------------------------
# Deck and run
# ----------------------------------------------------------------------------

def _file(environ, name):
    text = environ.get(name)
    if not text:
        raise MeasureError(f"{name} is not set")
    path = Path(text)
    if not path.is_file():
        raise MeasureError(f"{name} = {text} is not a file")
    return path


def write_deck(template, header, netlist, code, path):
    """The template with the corner, the circuit and the trim code placed after its title line."""
    if isinstance(code, bool) or not isinstance(code, int) or code not in codes.CODES:
        raise MeasureError(f"trim code {code!r} is not an integer from {codes.CODES[0]} to {codes.CODES[-1]}")
    try:
        text = Path(template).read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise MeasureError(f"cannot read the bench template {template}: {problem}") from None
    if not re.search(rf"\b{PARAMETER}\b", text, re.I):
        raise MeasureError(f"the bench template {template} never uses {PARAMETER}, so the trim would not apply")
    if re.search(rf"^\s*\.param\b.*\b{PARAMETER}\s*=", text, re.I | re.M):
        raise MeasureError(f"the bench template {template} sets {PARAMETER} itself")

    return after_title(text, [f'.include "{header}"', f'.include "{netlist}"', f".param {PARAMETER} = {code}"], path)


def after_title(text, lines, path):
    """The deck text with lines placed after its title line, written to path."""

    # ngspice takes the first line as the title, so the includes go after it
    title, _, body = text.partition("\n")
    Path(path).write_text("\n".join([title, *lines, body]))
    return Path(path)


def ngspice_environment(environ, folder):
    """Environment for ngspice: signoff's start-up file where given, else the kit's, on one thread."""
    environment = dict(environ) | {"OMP_NUM_THREADS": "1"}
    given = environ.get("SPICE_USERINIT_DIR")
    if given:
        if not (Path(given) / ".spiceinit").is_file():
            raise MeasureError(f"SPICE_USERINIT_DIR = {given} holds no .spiceinit")
        return environment

    # By hand: the kit's start-up file loads the OSDI models and needs PDK
    if not environ.get("PDK_ROOT"):
        raise MeasureError("neither SPICE_USERINIT_DIR nor PDK_ROOT is set, so ngspice cannot load the kit's models")
    try:
        process_kit = kit.load(pdk_root=environ["PDK_ROOT"])
        start = (process_kit.root / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    except (kit.KitError, OSError) as problem:
        raise MeasureError(f"cannot read the kit's ngspice start-up file: {problem}") from None
    (folder / ".spiceinit").write_text("set num_threads=1\n" + start)
    return environment | {"SPICE_USERINIT_DIR": str(folder), "PDK": kit.KIT_FOLDERS[process_kit.name]}


def simulate(environ, template=TEMPLATE, table=CODES):
    """Run the conversion deck at signoff's corner and sample; returns the log's path."""
    text = environ.get("SIGNOFF_DIR")
    if not text or not Path(text).is_dir():
        raise MeasureError(f"SIGNOFF_DIR = {text!r} is not a folder")
    folder = Path(text)
    header, netlist = _file(environ, "SIGNOFF_HEADER"), _file(environ, "SIGNOFF_NETLIST")

    process = environ.get("SIGNOFF_PROCESS")
    if process not in codes.PROCESSES:
        raise MeasureError(f"SIGNOFF_PROCESS = {process!r} is not one of {', '.join(codes.PROCESSES)}")
    text = environ.get("SIGNOFF_TEMP")
    try:
        temp = float(text)
    except (TypeError, ValueError):
        raise MeasureError(f"SIGNOFF_TEMP = {text!r} is not a temperature") from None
    code = codes.paired_code(table, process, temp, codes.seed_key(environ.get("SIGNOFF_SEED")))

    write_deck(template, header.resolve(), netlist.resolve(), code, folder / DECK)
    environment = ngspice_environment(environ, folder)
    try:
        done = subprocess.run(["ngspice", "-b", DECK], cwd=folder, env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    except OSError as problem:
        raise MeasureError(f"cannot start ngspice: {problem}") from None
    log = folder / LOG
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with status {done.returncode}; see {log}")
    return log


def main(argv=None, environ=None):
    parser = argparse.ArgumentParser(prog="python -m zapsampler.measure.conversion",
                                     description="Run the conversion bench at signoff's corner and print its figures.")
    parser.add_argument("--log", type=Path, help="only reduce this bench log")
    parser.add_argument("--template", type=Path, default=TEMPLATE, help=f"bench template (default {TEMPLATE})")
    parser.add_argument("--codes", type=Path, default=CODES, help=f"trim code table (default {CODES})")
    options = parser.parse_args(argv)
    environ = os.environ if environ is None else environ
    try:
        log = options.log if options.log is not None else simulate(environ, options.template, options.codes)
        printed = reduce_log(log)
    except (MeasureError, codes.CodeError, OSError) as problem:
        print(f"conversion: {problem}", file=sys.stderr)
        return 1
    for name, value in printed:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
