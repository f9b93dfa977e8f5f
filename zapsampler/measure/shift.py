# ============================================================================
# shift.py                        VREFT shift table and its pairing rule
# ============================================================================

import csv
import math
import re
from pathlib import Path

PROCESSES    = ("tt", "ff", "ss")
TEMPERATURES = (-40, 27, 85)
COLUMNS      = ["process", "temp_c", "seed", "shift_mv", "run"]

# The shift found at one end of the range is applied at the other end, and
# the typical corner takes the cold one.
PAIRED = {-40: 85, 85: -40, 27: -40}

INTEGER = re.compile(r"[-+]?\d+")
NUMBER  = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class ShiftError(ValueError):
    pass


def paired_temperature(temp):
    """Temperature in C whose shift a run at temp applies."""
    try:
        return PAIRED[float(temp)]
    except (KeyError, TypeError, ValueError):
        known = ", ".join(f"{key:g}" for key in PAIRED)
        raise ShiftError(f"no shift is paired with {temp!r} C: the conversion bench runs at {known} C") from None


def seed_key(text):
    """Seed key from SIGNOFF_SEED: empty for a corner run without mismatch (0), else the sample number."""
    if text is None:
        raise ShiftError("SIGNOFF_SEED is not set, so the run's mismatch sample is unknown")
    if text == "":
        return 0
    if not re.fullmatch(r"\d+", text) or int(text) < 1:
        raise ShiftError(f"SIGNOFF_SEED = {text!r} is neither empty (a corner run) nor a sample number from 1")
    return int(text)


def _row(path, number, fields):
    where = f"{path} line {number}"
    if len(fields) != len(COLUMNS):
        raise ShiftError(f"{where} has {len(fields)} fields, not {len(COLUMNS)} ({', '.join(COLUMNS)})")
    process, temp, sample, shift, run = (field.strip() for field in fields)
    if process not in PROCESSES:
        raise ShiftError(f"{where}: process {process!r} is not one of {', '.join(PROCESSES)}")
    if not INTEGER.fullmatch(temp) or int(temp) not in TEMPERATURES:
        raise ShiftError(f"{where}: temp_c {temp!r} is not one of {', '.join(map(str, TEMPERATURES))}")
    if not re.fullmatch(r"\d+", sample):
        raise ShiftError(f"{where}: seed {sample!r} is not 0 (no mismatch) or a sample number")
    if not NUMBER.fullmatch(shift) or not math.isfinite(float(shift)):
        raise ShiftError(f"{where}: shift_mv {shift!r} is not a finite number")
    if not run:
        raise ShiftError(f"{where} does not say which run found the shift")
    return (process, int(temp), int(sample)), float(shift)


def read(path):
    """{(process, temp_c, seed): shift in mV} from the shift file."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise ShiftError(f"cannot read the VREFT shift file {path}: {problem}") from None

    # Comment lines start with '#'; the first other line is the header
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise ShiftError(f"{path} holds no header and no shifts")
    rows = []
    for number, line in lines:
        try:
            rows.append(next(csv.reader([line], strict=True)))
        except csv.Error as problem:
            raise ShiftError(f"{path} line {number} is not a CSV row: {problem}") from None
    header = [field.strip() for field in rows[0]]
    if header != COLUMNS:
        raise ShiftError(f"{path} line {lines[0][0]}: header {','.join(header)!r}, not {','.join(COLUMNS)!r}")

    table, first = {}, {}
    for (number, _), fields in zip(lines[1:], rows[1:]):
        key, shift = _row(path, number, fields)
        if key in table:
            raise ShiftError(f"{path} gives {_name(key)} twice, on lines {first[key]} and {number}")
        table[key], first[key] = shift, number
    if not table:
        raise ShiftError(f"{path} holds no shifts")
    return table


def _name(key):
    process, temp, sample = key
    return f"{process} at {temp} C, seed {sample}"


def lookup(table, process, temp, sample):
    """Shift in mV found at (process, temp, sample), from a table that read() gave."""
    if process not in PROCESSES:
        raise ShiftError(f"process {process!r} is not one of {', '.join(PROCESSES)}")
    key = (process, temp, sample)
    if key not in table:
        raise ShiftError(f"the VREFT shift file has no shift for {process} at {temp:g} C, seed {sample}")
    return table[key]


def paired_shift(path, process, temp, sample):
    """Shift in mV that a run at (process, temp, sample) applies."""
    table, paired = read(path), paired_temperature(temp)
    try:
        return lookup(table, process, paired, sample)
    except ShiftError as problem:
        raise ShiftError(f"{path}: {problem} (a run at {process} {float(temp):g} C applies "
                         f"the shift found at {paired} C)") from None
