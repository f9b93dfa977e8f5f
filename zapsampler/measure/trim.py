# ============================================================================
# trim.py                         Trim bench figures of the ZCBC stage
# ============================================================================

import argparse
import math
import os
import re
import sys
from pathlib import Path

from . import conversion

CODES  = tuple(range(16))
FIELDS = ("code", "vres_mv")
FORMAT = "trim code=K vres_mv=Y"
LOG    = "run.log"


class TrimError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Printout
# ----------------------------------------------------------------------------

def parse_line(line, where):
    """(code, offset in mV) from one line 'trim code=K vres_mv=Y'."""
    words = line.split()
    given = dict(word.partition("=")[::2] for word in words[1:] if "=" in word)
    if words[:1] != ["trim"] or len(words) != 3 or list(given) != list(FIELDS):
        raise TrimError(f"{where} is not {FORMAT!r}: {line.strip()!r}")
    if not re.fullmatch(r"\d+", given["code"]):
        raise TrimError(f"{where}: code = {given['code']}, not a trim code")
    code = int(given["code"])
    if code not in CODES:
        raise TrimError(f"{where}: code {code} is outside {CODES[0]} to {CODES[-1]}")
    text = given["vres_mv"]
    if not conversion.NUMBER.fullmatch(text) or not math.isfinite(float(text)):
        raise TrimError(f"{where}: vres_mv = {text}, not a finite number")
    return code, float(text)


def read_codes(text, source):
    """Output offsets in mV of codes 0 to 15, each printed exactly once, in any order."""
    errors = conversion.ngspice_errors(text)
    if errors:
        raise TrimError(f"{source} holds an ngspice error: {errors[0]}")
    found, lines = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        if line.split()[:1] != ["trim"]:
            continue
        code, offset = parse_line(line, f"{source} line {number}")
        if code in found:
            raise TrimError(f"{source} gives code {code} twice, on lines {lines[code]} and {number}")
        found[code], lines[code] = offset, number
    missing = [str(code) for code in CODES if code not in found]
    if missing:
        raise TrimError(f"{source} gives no trim line for code {', '.join(missing)} ({FORMAT!r})")
    return [found[code] for code in CODES]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def steps(offsets):
    return [high - low for low, high in zip(offsets, offsets[1:])]


def nearest_code(offsets):
    """Code whose offset is nearest 0 mV, the lower one on a tie."""
    return min(CODES, key=lambda code: abs(offsets[code]))


def figures(offsets):
    """[(name, value)]: least and largest step, chosen code, its offset, whole range."""
    code, rises = nearest_code(offsets), steps(offsets)
    return [
        ("step_min_mv", min(rises)),
        ("step_max_mv", max(rises)),
        ("code",        code),
        ("offset_mv",   offsets[code]),
        ("range_mv",    offsets[-1] - offsets[0]),
    ]


def reduce_log(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise TrimError(f"cannot read the trim bench log {path}: {problem}") from None
    return figures(read_codes(text, path))


def run_log(environ):
    """The deck's ngspice output in signoff's run folder."""
    text = environ.get("SIGNOFF_DIR")
    if not text or not Path(text).is_dir():
        raise TrimError(f"SIGNOFF_DIR = {text!r} is not a folder")
    return Path(text) / LOG


def main(argv=None, environ=None):
    parser = argparse.ArgumentParser(prog="python -m zapsampler.measure.trim",
                                     description="Print the trim bench figures from signoff's run folder.")
    parser.add_argument("--log", type=Path, help=f"reduce this log, not $SIGNOFF_DIR/{LOG}")
    options = parser.parse_args(argv)
    environ = os.environ if environ is None else environ
    try:
        printed = reduce_log(options.log if options.log is not None else run_log(environ))
    except TrimError as problem:
        print(f"trim: {problem}", file=sys.stderr)
        return 1

    # Twelve significant digits keep a step such as 1.001 mV exactly as the
    # deck printed it, rather than as the float sum's last bits
    for name, value in printed:
        print(f"{name} = {value:.12g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
