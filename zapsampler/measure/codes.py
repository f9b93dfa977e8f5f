# ============================================================================
# codes.py                        Trim code table and its pairing rule
# ============================================================================

import csv
import dataclasses
import math
import re
from pathlib import Path

PROCESSES    = ("tt", "ff", "ss")
TEMPERATURES = (-40, 85)
CODES        = range(16)
COLUMNS      = ["process", "temp_c", "seed", "code", "offset_mv", "step_min_mv", "step_max_mv", "run"]

# The code found at one end of the range is applied at the other end, and
# the typical corner takes the cold one.
PAIRED = {-40: 85, 85: -40, 27: -40}

INTEGER = re.compile(r"[-+]?\d+")
NUMBER  = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class CodeError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Entry:
    code: int
    offset_mv: float
    step_min_mv: float
    step_max_mv: float
    run: str


def paired_temperature(temp):
    """Temperature in C whose code a run at temp applies."""
    try:
        return PAIRED[float(temp)]
    except (KeyError, TypeError, ValueError):
        known = ", ".join(f"{key:g}" for key in PAIRED)
        raise CodeError(f"no trim code is paired with {temp!r} C: the conversion bench runs at {known} C") from None


def seed_key(text):
    """Seed key from SIGNOFF_SEED: empty for a corner run without mismatch (0), else the sample number."""
    if text is None:
        raise CodeError("SIGNOFF_SEED is not set, so the run's mismatch sample is unknown")
    if text == "":
        return 0
    if not re.fullmatch(r"\d+", text) or int(text) < 1:
        raise CodeError(f"SIGNOFF_SEED = {text!r} is neither empty (a corner run) nor a sample number from 1")
    return int(text)


def name(key):
    process, temp, sample = key
    return f"{process} at {temp:g} C, seed {sample}"


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def _number(text, column, where):
    if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
        raise CodeError(f"{where}: {column} {text!r} is not a finite number")
    return float(text)


def _row(path, number, fields):
    where = f"{path} line {number}"
    if len(fields) != len(COLUMNS):
        raise CodeError(f"{where} has {len(fields)} fields, not {len(COLUMNS)} ({', '.join(COLUMNS)})")
    process, temp, sample, code, offset, step_min, step_max, run = (field.strip() for field in fields)
    if process not in PROCESSES:
        raise CodeError(f"{where}: process {process!r} is not one of {', '.join(PROCESSES)}")
    if not INTEGER.fullmatch(temp) or int(temp) not in TEMPERATURES:
        raise CodeError(f"{where}: temp_c {temp!r} is not one of {', '.join(map(str, TEMPERATURES))}")
    if not re.fullmatch(r"\d+", sample):
        raise CodeError(f"{where}: seed {sample!r} is not 0 (no mismatch) or a sample number")
    if not re.fullmatch(r"\d+", code) or int(code) not in CODES:
        raise CodeError(f"{where}: code {code!r} is not a trim code from {CODES[0]} to {CODES[-1]}")
    figures = [_number(text, column, where) for text, column in zip((offset, step_min, step_max), COLUMNS[4:7])]
    if not run:
        raise CodeError(f"{where} does not say which run found the code")
    return (process, int(temp), int(sample)), Entry(int(code), *figures, run)


def read(path):
    """{(process, temp_c, seed): Entry} from the trim code table."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise CodeError(f"cannot read the trim code table {path}: {problem}") from None

    # Comment lines start with '#'; the first other line is the header
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise CodeError(f"{path} holds no header and no codes")
    rows = []
    for number, line in lines:
        try:
            rows.append(next(csv.reader([line], strict=True)))
        except csv.Error as problem:
            raise CodeError(f"{path} line {number} is not a CSV row: {problem}") from None
    header = [field.strip() for field in rows[0]]
    if header != COLUMNS:
        raise CodeError(f"{path} line {lines[0][0]}: header {','.join(header)!r}, not {','.join(COLUMNS)!r}")

    table, first = {}, {}
    for (number, _), fields in zip(lines[1:], rows[1:]):
        key, entry = _row(path, number, fields)
        if key in table:
            raise CodeError(f"{path} gives {name(key)} twice, on lines {first[key]} and {number}")
        table[key], first[key] = entry, number
    if not table:
        raise CodeError(f"{path} holds no codes")
    return table


def lookup(table, process, temp, sample):
    """Entry found at (process, temp, sample), from a table that read() gave."""
    if process not in PROCESSES:
        raise CodeError(f"process {process!r} is not one of {', '.join(PROCESSES)}")
    key = (process, temp, sample)
    if key not in table:
        raise CodeError(f"the trim code table has no code for {name(key)}")
    return table[key]


def paired_code(path, process, temp, sample):
    """Trim code that a run at (process, temp, sample) applies."""
    table, paired = read(path), paired_temperature(temp)
    try:
        return lookup(table, process, paired, sample).code
    except CodeError as problem:
        raise CodeError(f"{path}: {problem} (a run at {process} {float(temp):g} C applies "
                        f"the code found at {paired} C)") from None


def pending_key(key):
    """Key of the open-items row that lists a code at an end of the range."""
    process, temp, sample = key
    return f"unbuilt:trim_end:{process}_{temp}C:seed_{sample}"


def end_codes(table):
    """Keys, in table order, whose code is at an end of the range."""
    return [key for key, entry in table.items() if entry.code in (CODES[0], CODES[-1])]
