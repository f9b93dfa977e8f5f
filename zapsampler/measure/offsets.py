# ============================================================================
# offsets.py                      VREFT shift table from the offset bench
# ============================================================================

import argparse
import concurrent.futures
import dataclasses
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from .. import kit
from . import conversion, shift

TEMPLATE = Path("benches/offset.sp")
NETLIST  = Path("schematic/zcbc_stage.spice")
LIMITS   = Path("signoff/zcbc_stage.limits.toml")
OUTPUT   = conversion.SHIFTS
FOLDER   = Path("build/offsets")
HEADER   = "corner.spice"
COMMAND  = "python -m zapsampler.measure.offsets"

STEP_MV     = 20.0
POINTS      = 2
SAMPLED_ROW = "residue_error"

# signoff runs the mismatch samples at the typical corner only
SAMPLE_CORNER = ("tt", 27)

# A 20 mV shift that moves the output by less than 0.2 mV does not reach the
# trip, and the solved shift would only scale the simulator's noise.
MIN_SLOPE = 0.01
MAX_SHIFT_MV = 600.0        # VREFT stays within the supplies
MAX_APART_MV = 1.0          # the two Vin = VCM points of one run

MODEL_FILES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib",
               "cornerDIO.lib", "sg13g2_bondpad.lib")
FORMAT = "offset vres_mv=Y"


class OffsetError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: int
    vdd: float
    res: str
    cap: str


@dataclasses.dataclass(frozen=True)
class Key:
    corner: Corner
    seed: int

    @property
    def process(self):
        return self.corner.process

    @property
    def temp(self):
        return self.corner.temp

    @property
    def name(self):
        return self.corner.name + (f"_sample_{self.seed}" if self.seed else "")


@dataclasses.dataclass(frozen=True)
class Measurement:
    key: Key
    folder: Path
    zero_mv: float
    slope: float
    shift_mv: float
    spread_mv: float = 0.0

    def offset(self, shift_mv):
        """Output offset in mV at a VREFT shift, on the measured line."""
        return self.zero_mv + self.slope * shift_mv


# ----------------------------------------------------------------------------
# Specification: corners and samples
# ----------------------------------------------------------------------------

def _read_limits(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as problem:
        raise OffsetError(f"cannot read the specification {path}: {problem}") from None


def _setting(entry, name, where):
    value = entry.get(name)
    if not isinstance(value, str) or not re.fullmatch(r"[a-z]+", value):
        raise OffsetError(f"{where} gives {name} = {value!r}, not a kit corner name")
    return value


def read_corners(path=LIMITS):
    """The corners of the specification, each at a temperature of the shift file."""
    entries = _read_limits(path).get("corner")
    if not isinstance(entries, list) or not entries:
        raise OffsetError(f"the specification {path} names no corner")
    corners, seen = [], {}
    for entry in entries:
        name = entry.get("name") if isinstance(entry, dict) else None
        if not isinstance(name, str) or not re.fullmatch(r"\w+", name):
            raise OffsetError(f"a corner of {path} has no usable name: {entry!r}")
        where = f"corner {name} of {path}"
        process, temp, vdd = entry.get("process"), entry.get("temp"), entry.get("vdd")
        if process not in shift.PROCESSES:
            raise OffsetError(f"{where} has process {process!r}, not one of {', '.join(shift.PROCESSES)}")
        if isinstance(temp, bool) or temp not in shift.TEMPERATURES:
            raise OffsetError(f"{where} is at {temp!r} C, not one of {', '.join(map(str, shift.TEMPERATURES))} C")
        if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not 0.5 <= vdd <= 5.0:
            raise OffsetError(f"{where} gives vdd = {vdd!r}, not a supply in volts")
        corner = Corner(name, process, int(temp), float(vdd), _setting(entry, "res", where), _setting(entry, "cap", where))
        if (process, corner.temp) in seen:
            raise OffsetError(f"corners {seen[process, corner.temp]} and {name} of {path} are both {process} at {temp} C")
        seen[process, corner.temp] = name
        corners.append(corner)
    return corners


def read_samples(path=LIMITS, row=SAMPLED_ROW):
    """Mismatch samples of the specification row that the conversion bench gates."""
    rows = _read_limits(path).get("spec")
    found = [entry for entry in rows or [] if isinstance(entry, dict) and entry.get("name") == row]
    if len(found) != 1:
        raise OffsetError(f"the specification {path} has {len(found)} rows named {row}, not one")
    samples = found[0].get("samples")
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 1:
        raise OffsetError(f"row {row} of {path} gives samples = {samples!r}, not a count of mismatch samples")
    return samples


def keys(corners, samples):
    """Each corner's own key, then the key that each mismatch sample looks up."""
    by_place = {(corner.process, corner.temp): corner for corner in corners}

    def paired(process, temp, who):
        wanted = (process, shift.paired_temperature(temp))
        if wanted not in by_place:
            raise OffsetError(f"{who} applies the shift found at {process} {wanted[1]} C, and no corner runs there")
        return by_place[wanted]

    for corner in corners:
        paired(corner.process, corner.temp, f"corner {corner.name}")
    found = [Key(corner, 0) for corner in corners]

    if SAMPLE_CORNER not in by_place:
        raise OffsetError(f"no corner runs at {SAMPLE_CORNER[0]} {SAMPLE_CORNER[1]} C, where the mismatch samples run")
    sampled = paired(*SAMPLE_CORNER, "a mismatch sample")
    return found + [Key(sampled, seed) for seed in range(1, samples + 1)]


# ----------------------------------------------------------------------------
# Corner header
# ----------------------------------------------------------------------------

def models_folder(environ):
    """The kit's ngspice model folder, every file of the header present."""
    root = environ.get("PDK_ROOT")
    if not root:
        raise OffsetError("PDK_ROOT is not set, so the kit's models cannot be found")
    try:
        folder = kit.load(pdk_root=root).models
    except kit.KitError as problem:
        raise OffsetError(str(problem)) from None
    missing = [name for name in MODEL_FILES if not (folder / name).is_file()]
    if missing:
        raise OffsetError(f"the kit's model folder {folder} has no {', '.join(missing)}")
    return folder


def header(key, models):
    """Corner lines as signoff writes them; a mismatch sample takes the _mismatch sections."""
    corner, models = key.corner, Path(models)
    mismatch = "_mismatch" if key.seed else ""
    title = f"* run at {corner.process}, {corner.vdd:g} V, {corner.temp} C"
    if (corner.res, corner.cap) != ("typ", "typ"):
        title += f", res {corner.res}, cap {corner.cap}"
    return "\n".join([
        title,
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}{mismatch}",
        f".lib {models / 'cornerMOShv.lib'} mos_{corner.process}{mismatch}",
        f".lib {models / 'cornerRES.lib'} res_{corner.res}{mismatch}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}{mismatch}",
        f".lib {models / 'cornerHBT.lib'} hbt_typ{mismatch}",
        f".lib {models / 'cornerDIO.lib'} dio_{corner.process}",
        f".include {models / 'sg13g2_bondpad.lib'}",
        f".option seed={key.seed or 1}",
        f".temp {corner.temp}",
        f".param vdd={corner.vdd:g}",
        "",
    ])


# ----------------------------------------------------------------------------
# Printout and solve
# ----------------------------------------------------------------------------

def read_offsets(text, source):
    """The output offsets in mV of the two Vin = VCM conversions of a printout."""
    errors = conversion.ngspice_errors(text)
    if errors:
        raise OffsetError(f"{source} holds an ngspice error: {errors[0]}")
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words[:1] != ["offset"]:
            continue
        where = f"{source} line {number}"
        name, equals, value = words[1].partition("=") if len(words) == 2 else ("", "", "")
        if name != "vres_mv" or not equals:
            raise OffsetError(f"{where} is not {FORMAT!r}: {line.strip()!r}")
        if not conversion.NUMBER.fullmatch(value) or not math.isfinite(float(value)):
            raise OffsetError(f"{where}: vres_mv = {value}, not a finite number")
        found.append(float(value))
    if len(found) != POINTS:
        raise OffsetError(f"{source} gives {len(found)} offset lines, not {POINTS} ({FORMAT!r})")
    return found


def mean(values):
    return sum(values) / len(values)


def solve(zero_mv, step_mv, step=STEP_MV, name="the key"):
    """(slope, shift in mV that brings the output offset to zero) from offsets at 0 and at step."""
    for value in (zero_mv, step_mv):
        if not math.isfinite(value):
            raise OffsetError(f"{name}: an offset of {value} mV is not a finite number")
    slope = (step_mv - zero_mv) / step
    if abs(slope) < MIN_SLOPE:
        raise OffsetError(f"{name}: the shift does not move the output: {step:g} mV of VREFT moves the offset "
                          f"from {zero_mv:.4f} mV to {step_mv:.4f} mV, a slope of {slope:.4g} "
                          f"(at least {MIN_SLOPE:g} in size is needed)")
    shift_mv = -zero_mv / slope
    if abs(shift_mv) > MAX_SHIFT_MV:
        raise OffsetError(f"{name}: the shift that nulls the offset, {shift_mv:.1f} mV, is more than "
                          f"{MAX_SHIFT_MV:g} mV from VCM, so VREFT would leave the supplies")
    return slope, shift_mv


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Job:
    key: Key
    folder: Path
    template: Path
    netlist: Path
    models: Path
    environ: dict


def run_deck(job, environment, shift_mv):
    """Output offsets in mV of the two Vin = VCM points at one shift."""
    name = f"shift_{shift_mv:g}"
    conversion.write_deck(job.template, (job.folder / HEADER).resolve(), job.netlist.resolve(), shift_mv,
                          job.folder / f"{name}.sp")
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=job.folder, env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    except OSError as problem:
        raise OffsetError(f"{job.key.name}: cannot start ngspice: {problem}") from None
    log = job.folder / f"{name}.log"
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise OffsetError(f"{job.key.name}: ngspice exited with status {done.returncode}; see {log}")
    return read_offsets(done.stdout, log)


def apart(runs, name="the key"):
    """Largest distance between the Vin = VCM points of one run, at most MAX_APART_MV."""
    spread = max(max(points) - min(points) for points in runs)

    # Points that disagree mean the stage carries the previous input over, so
    # no single offset describes it.
    if spread > MAX_APART_MV:
        raise OffsetError(f"{name}: the two Vin = VCM points lie {spread:.3f} mV apart, more than {MAX_APART_MV:g} mV")
    return spread


def measure(job):
    """Both runs of one key in its own folder."""
    try:
        job.folder.mkdir(parents=True, exist_ok=True)
        (job.folder / HEADER).write_text(header(job.key, job.models))
        environment = conversion.ngspice_environment(job.environ, job.folder)
        runs = [run_deck(job, environment, value) for value in (0.0, STEP_MV)]
    except (conversion.MeasureError, OSError) as problem:
        raise OffsetError(f"{job.key.name}: {problem}") from None
    zero, step = (mean(points) for points in runs)
    spread = apart(runs, job.key.name)
    return Measurement(job.key, job.folder, zero, *solve(zero, step, STEP_MV, job.key.name), spread)


def run_all(jobs, workers):
    """Measurements in the order of jobs; any failure fails them all."""
    results, failures = {}, []
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(measure, job): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            job = futures[future]
            if future.cancelled():
                continue
            try:
                results[job.key] = future.result()
            except Exception as problem:
                # Runs already started still end; the rest are dropped
                failures.append(str(problem) if isinstance(problem, OffsetError) else f"{job.key.name}: {problem!r}")
                for other in futures:
                    other.cancel()
                continue
            found = results[job.key]
            print(f"{job.key.name:<22} offset {found.zero_mv:9.4f} mV  slope {found.slope:8.4f}  "
                  f"shift {found.shift_mv:10.4f} mV  points apart {found.spread_mv:8.4f} mV", flush=True)
    if failures:
        raise OffsetError("; ".join(sorted(failures)))
    return [results[job.key] for job in jobs]


# ----------------------------------------------------------------------------
# Shift file and drift
# ----------------------------------------------------------------------------

def provenance(netlist):
    """Commit of the netlist if git knows it, with a note when the file differs from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain", "--", str(netlist)],
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "at an unknown commit"
    text = f"at commit {commit.stdout.strip()}"
    if status.stdout.strip():
        text += " (the netlist is not as committed)"
    return text


def table_text(measurements, netlist, source=None):
    source = provenance(netlist) if source is None else source
    lines = [f"# Generated by {COMMAND} from {netlist} {source}; do not edit", ",".join(shift.COLUMNS)]
    for found in measurements:
        key = found.key
        lines.append(f"{key.process},{key.temp},{key.seed},{found.shift_mv:.4f},{found.folder}")
    return "\n".join(lines) + "\n"


def write_table(text, path):
    """The shift file, replaced whole only once it reads back."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    draft = path.with_name(path.name + ".new")
    try:
        draft.write_text(text)
        shift.read(draft)
        os.replace(draft, path)
    finally:
        draft.unlink(missing_ok=True)
    return path


def drift(measurements):
    """[(process, cold shift, hot shift, hot offset at the cold shift, cold offset at the hot shift)]."""
    ends = {(found.key.process, found.key.temp): found for found in measurements if found.key.seed == 0}
    rows = []
    for process in shift.PROCESSES:
        cold, hot = ends.get((process, -40)), ends.get((process, 85))
        if cold and hot:
            rows.append((process, cold.shift_mv, hot.shift_mv, hot.offset(cold.shift_mv), cold.offset(hot.shift_mv)))
    if not rows:
        raise OffsetError("no process is measured at both -40 C and 85 C, so there is no drift to report")
    return rows


def drift_text(rows):
    lines = ["Output offset at a fixed VREFT: each end with the shift found at the other end",
             f"{'process':<8} {'shift_cold_mv':>14} {'shift_hot_mv':>13} {'hot_offset_mv':>14} "
             f"{'cold_offset_mv':>15} {'worst_mv':>9}"]
    for process, cold_shift, hot_shift, hot_offset, cold_offset in rows:
        worst = max(abs(hot_offset), abs(cold_offset))
        lines.append(f"{process:<8} {cold_shift:14.4f} {hot_shift:13.4f} {hot_offset:14.4f} "
                     f"{cold_offset:15.4f} {worst:9.4f}")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def _jobs(text):
    if not re.fullmatch(r"\d+", text) or int(text) < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number of workers from 1")
    return int(text)


def main(argv=None, environ=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Measure the output offset at each corner and "
                                     "mismatch sample and write the VREFT shift that cancels it.")
    parser.add_argument("--jobs", type=_jobs, default=2, help="ngspice runs at once (default 2)")
    parser.add_argument("--drift", action="store_true", help="also print the offset drift at a fixed VREFT")
    parser.add_argument("--template", type=Path, default=TEMPLATE, help=f"bench template (default {TEMPLATE})")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help=f"stage netlist (default {NETLIST})")
    parser.add_argument("--limits", type=Path, default=LIMITS, help=f"specification (default {LIMITS})")
    parser.add_argument("--folder", type=Path, default=FOLDER, help=f"run folders (default {FOLDER})")
    parser.add_argument("--output", type=Path, default=OUTPUT, help=f"shift file (default {OUTPUT})")
    options = parser.parse_args(argv)
    environ = dict(os.environ if environ is None else environ)
    try:
        if not options.netlist.is_file():
            raise OffsetError(f"the netlist {options.netlist} is not a file")
        if not options.template.is_file():
            raise OffsetError(f"the bench template {options.template} is not a file")
        wanted = keys(read_corners(options.limits), read_samples(options.limits))
        models = models_folder(environ)

        # Every key runs on one copy, so that an edit made during the runs reaches none of them
        options.folder.mkdir(parents=True, exist_ok=True)
        netlist, source = options.folder / "netlist.spice", provenance(options.netlist)
        netlist.write_text(options.netlist.read_text())
        jobs = [Job(key, options.folder / key.name, options.template, netlist, models, environ) for key in wanted]
        measurements = run_all(jobs, options.jobs)
        rows = drift(measurements) if options.drift else None
        write_table(table_text(measurements, options.netlist, source), options.output)
    except (OffsetError, conversion.MeasureError, shift.ShiftError, OSError, UnicodeDecodeError) as problem:
        print(f"offsets: {problem}; no shift file written", file=sys.stderr)
        return 1
    print(f"wrote {options.output}: {len(measurements)} keys, {2 * len(measurements)} runs")
    if rows:
        print(drift_text(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
