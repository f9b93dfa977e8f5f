# ============================================================================
# trim_codes.py                   Trim code table from the trim bench
# ============================================================================

import argparse
import concurrent.futures
import dataclasses
import hashlib
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from .. import kit
from . import codes, conversion, trim

TEMPLATE = Path("benches/trim.sp")
NETLIST  = Path("schematic/zcbc_stage.spice")
LIMITS   = Path("signoff/zcbc_stage.limits.toml")
OUTPUT   = conversion.CODES
FOLDER   = Path("build/trim_codes")
HEADER   = "corner.spice"
DECK     = "trim.sp"
LOG      = "trim.log"
COMMAND  = "python -m zapsampler.measure.trim_codes"

SAMPLED_ROW = "residue_error"
TEMPERATURES = (-40, 27, 85)

MODEL_FILES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib",
               "cornerDIO.lib", "sg13g2_bondpad.lib")


class TrimCodeError(ValueError):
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

    @property
    def row(self):
        return (self.process, self.temp, self.seed)


@dataclasses.dataclass(frozen=True)
class Measurement:
    key: Key
    folder: Path
    offsets: tuple

    @property
    def code(self):
        return trim.nearest_code(self.offsets)

    @property
    def figures(self):
        return dict(trim.figures(self.offsets))


# ----------------------------------------------------------------------------
# Specification: corners and samples
# ----------------------------------------------------------------------------

def _read_limits(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as problem:
        raise TrimCodeError(f"cannot read the specification {path}: {problem}") from None


def _setting(entry, name, where):
    value = entry.get(name)
    if not isinstance(value, str) or not re.fullmatch(r"[a-z]+", value):
        raise TrimCodeError(f"{where} gives {name} = {value!r}, not a kit corner name")
    return value


def read_corners(path=LIMITS):
    """The corners of the specification, each at a temperature where the conversion bench runs."""
    entries = _read_limits(path).get("corner")
    if not isinstance(entries, list) or not entries:
        raise TrimCodeError(f"the specification {path} names no corner")
    corners, seen = [], {}
    for entry in entries:
        name = entry.get("name") if isinstance(entry, dict) else None
        if not isinstance(name, str) or not re.fullmatch(r"\w+", name):
            raise TrimCodeError(f"a corner of {path} has no usable name: {entry!r}")
        where = f"corner {name} of {path}"
        process, temp, vdd = entry.get("process"), entry.get("temp"), entry.get("vdd")
        if process not in codes.PROCESSES:
            raise TrimCodeError(f"{where} has process {process!r}, not one of {', '.join(codes.PROCESSES)}")
        if isinstance(temp, bool) or temp not in TEMPERATURES:
            raise TrimCodeError(f"{where} is at {temp!r} C, not one of {', '.join(map(str, TEMPERATURES))} C")
        if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not 0.5 <= vdd <= 5.0:
            raise TrimCodeError(f"{where} gives vdd = {vdd!r}, not a supply in volts")
        corner = Corner(name, process, int(temp), float(vdd), _setting(entry, "res", where), _setting(entry, "cap", where))
        if (process, corner.temp) in seen:
            raise TrimCodeError(f"corners {seen[process, corner.temp]} and {name} of {path} are both "
                                f"{process} at {temp} C")
        seen[process, corner.temp] = name
        corners.append(corner)
    return corners


def read_samples(path=LIMITS, row=SAMPLED_ROW):
    """Mismatch samples of the specification row that the conversion bench gates."""
    rows = _read_limits(path).get("spec")
    found = [entry for entry in rows or [] if isinstance(entry, dict) and entry.get("name") == row]
    if len(found) != 1:
        raise TrimCodeError(f"the specification {path} has {len(found)} rows named {row}, not one")
    samples = found[0].get("samples")
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 1:
        raise TrimCodeError(f"row {row} of {path} gives samples = {samples!r}, not a count of mismatch samples")
    return samples


def keys(corners, samples, only=None):
    """Every corner at a table temperature without mismatch, then each with every sample."""
    by_place = {(corner.process, corner.temp): corner for corner in corners}
    for corner in corners:
        paired = codes.paired_temperature(corner.temp)
        if (corner.process, paired) not in by_place:
            raise TrimCodeError(f"corner {corner.name} applies the code found at {corner.process} {paired} C, "
                                f"and no corner runs there")
    measured = [corner for corner in corners if corner.temp in codes.TEMPERATURES
                and (only is None or corner.process == only)]
    if not measured:
        where = " or ".join(map(str, codes.TEMPERATURES))
        raise TrimCodeError(f"no corner of the specification is {only or 'any process'} at {where} C")
    return [Key(corner, seed) for seed in range(samples + 1) for corner in measured]


# ----------------------------------------------------------------------------
# Corner header
# ----------------------------------------------------------------------------

def models_folder(environ):
    """The kit's ngspice model folder, every file of the header present."""
    root = environ.get("PDK_ROOT")
    if not root:
        raise TrimCodeError("PDK_ROOT is not set, so the kit's models cannot be found")
    try:
        folder = kit.load(pdk_root=root).models
    except kit.KitError as problem:
        raise TrimCodeError(str(problem)) from None
    missing = [name for name in MODEL_FILES if not (folder / name).is_file()]
    if missing:
        raise TrimCodeError(f"the kit's model folder {folder} has no {', '.join(missing)}")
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


def write_deck(template, header_path, netlist, path):
    """The template with the corner and the circuit placed after its title line."""
    try:
        text = Path(template).read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise TrimCodeError(f"cannot read the bench template {template}: {problem}") from None
    return conversion.after_title(text, [f'.include "{header_path}"', f'.include "{netlist}"'], path)


def measure(job):
    """The trim bench of one key in its own folder."""
    name = job.key.name
    try:
        job.folder.mkdir(parents=True, exist_ok=True)
        (job.folder / HEADER).write_text(header(job.key, job.models))
        write_deck(job.template, (job.folder / HEADER).resolve(), job.netlist.resolve(), job.folder / DECK)
        environment = conversion.ngspice_environment(job.environ, job.folder)
        done = subprocess.run(["ngspice", "-b", DECK], cwd=job.folder, env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
        log = job.folder / LOG
        log.write_text(done.stdout)
    except (conversion.MeasureError, OSError) as problem:
        raise TrimCodeError(f"{name}: {problem}") from None
    if done.returncode != 0:
        raise TrimCodeError(f"{name}: ngspice exited with status {done.returncode}; see {log}")
    try:
        offsets = trim.read_codes(done.stdout, log)
    except trim.TrimError as problem:
        raise TrimCodeError(f"{name}: {problem}") from None
    return Measurement(job.key, job.folder, tuple(offsets))


def progress(found):
    figures = found.figures
    return (f"{found.key.name:<22} code {found.code:2d}  offset {figures['offset_mv']:8.4f} mV  "
            f"steps {figures['step_min_mv']:7.4f} to {figures['step_max_mv']:7.4f} mV  "
            f"range {figures['range_mv']:8.4f} mV")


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
                failures.append(str(problem) if isinstance(problem, TrimCodeError) else f"{job.key.name}: {problem!r}")
                for other in futures:
                    other.cancel()
                continue
            print(progress(results[job.key]), flush=True)
    if failures:
        raise TrimCodeError("; ".join(sorted(failures)))
    return [results[job.key] for job in jobs]


# ----------------------------------------------------------------------------
# Table and report
# ----------------------------------------------------------------------------

def fingerprint(path):
    """First 16 hex digits of the file's SHA-256."""
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]
    except OSError as problem:
        raise TrimCodeError(f"cannot read {path}: {problem}") from None


def provenance(netlist, template):
    """The inputs by content, so that a rerun on the same files writes the same line."""
    return f"(sha256 {fingerprint(netlist)}) with {template} (sha256 {fingerprint(template)})"


def coverage(measurements):
    processes = [process for process in codes.PROCESSES if any(found.key.process == process for found in measurements)]
    last = max(found.key.seed for found in measurements)
    return f"# Processes {' '.join(processes)} at -40 C and 85 C, seeds 0 to {last}"


def table_text(measurements, netlist, source):
    lines = [f"# Generated by {COMMAND} from {netlist} {source}; do not edit", coverage(measurements),
             ",".join(codes.COLUMNS)]
    for found in measurements:
        key, figures = found.key, found.figures
        lines.append(f"{key.process},{key.temp},{key.seed},{found.code},{figures['offset_mv']:.4f},"
                     f"{figures['step_min_mv']:.4f},{figures['step_max_mv']:.4f},{found.folder}")
    return "\n".join(lines) + "\n"


def write_table(text, path):
    """The code table, replaced whole only once it reads back."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    draft = path.with_name(path.name + ".new")
    try:
        draft.write_text(text)
        table = codes.read(draft)
        os.replace(draft, path)
    except codes.CodeError as problem:
        raise TrimCodeError(f"the table written does not read back: {problem}") from None
    finally:
        draft.unlink(missing_ok=True)
    return table


def ends_text(table):
    found = codes.end_codes(table)
    if not found:
        return "No code is at an end of the range (0 or 15)"
    lines = ["Codes at an end of the range (0 or 15):"]
    lines += [f"  {codes.pending_key(key):<35} code {table[key].code}, {codes.name(key)}" for key in found]
    return "\n".join(lines)


def drift(measurements):
    """[(process, seed, cold code, hot code, hot offset at the cold code, cold offset at the hot code)]."""
    ends = {found.key.row: found for found in measurements}
    rows = []
    for process, temp, seed in ends:
        if temp != -40 or (process, 85, seed) not in ends:
            continue
        cold, hot = ends[process, -40, seed], ends[process, 85, seed]
        rows.append((process, seed, cold.code, hot.code, hot.offsets[cold.code], cold.offsets[hot.code]))
    if not rows:
        raise TrimCodeError("no process is measured at both -40 C and 85 C, so there is no drift to report")
    return rows


def worst(rows):
    """The row whose larger offset in size is greatest, the first one on a tie."""
    return max(rows, key=lambda row: max(abs(row[4]), abs(row[5])))


def drift_text(rows):
    lines = ["Output offset at a fixed code: each end with the code found at the other end, "
             "worst seed of each process",
             f"{'process':<8} {'seed':>4} {'code_cold':>9} {'code_hot':>8} {'hot_offset_mv':>14} "
             f"{'cold_offset_mv':>15} {'worst_mv':>9}"]
    for process in codes.PROCESSES:
        mine = [row for row in rows if row[0] == process]
        if not mine:
            continue
        _, seed, cold_code, hot_code, hot_offset, cold_offset = worst(mine)
        lines.append(f"{process:<8} {seed:4d} {cold_code:9d} {hot_code:8d} {hot_offset:14.4f} {cold_offset:15.4f} "
                     f"{max(abs(hot_offset), abs(cold_offset)):9.4f}")
    process, seed, _, _, hot_offset, cold_offset = worst(rows)
    lines.append(f"Worst drift {max(abs(hot_offset), abs(cold_offset)):.4f} mV, {process} seed {seed}")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def _count(text, least, what):
    if not re.fullmatch(r"\d+", text) or int(text) < least:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number of {what} from {least}")
    return int(text)


def main(argv=None, environ=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Run the trim bench at each corner and mismatch "
                                     "sample and write the code whose output offset is nearest zero.")
    parser.add_argument("--jobs", type=lambda text: _count(text, 1, "workers"), default=2,
                        help="ngspice runs at once (default 2)")
    parser.add_argument("--seeds", type=lambda text: _count(text, 0, "mismatch samples"),
                        help=f"mismatch samples (default: those of the {SAMPLED_ROW} row)")
    parser.add_argument("--only", choices=codes.PROCESSES, help="one process only; the table then holds only it")
    parser.add_argument("--template", type=Path, default=TEMPLATE, help=f"bench template (default {TEMPLATE})")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help=f"stage netlist (default {NETLIST})")
    parser.add_argument("--limits", type=Path, default=LIMITS, help=f"specification (default {LIMITS})")
    parser.add_argument("--folder", type=Path, default=FOLDER, help=f"run folders (default {FOLDER})")
    parser.add_argument("--output", type=Path, default=OUTPUT, help=f"code table (default {OUTPUT})")
    options = parser.parse_args(argv)

    # The start-up file is always written here, so that every run has one thread
    environ = {name: value for name, value in (os.environ if environ is None else environ).items()
               if name != "SPICE_USERINIT_DIR"}
    try:
        if not options.netlist.is_file():
            raise TrimCodeError(f"the netlist {options.netlist} is not a file")
        if not options.template.is_file():
            raise TrimCodeError(f"the bench template {options.template} is not a file")
        corners = read_corners(options.limits)
        samples = read_samples(options.limits) if options.seeds is None else options.seeds
        wanted = keys(corners, samples, options.only)
        models = models_folder(environ)

        # Every key runs on one copy, so that an edit made during the runs reaches none of them
        options.folder.mkdir(parents=True, exist_ok=True)
        netlist, source = options.folder / "netlist.spice", provenance(options.netlist, options.template)
        netlist.write_text(options.netlist.read_text())
        jobs = [Job(key, options.folder / key.name, options.template, netlist, models, environ) for key in wanted]
        measurements = run_all(jobs, options.jobs)
        rows = drift(measurements)
        table = write_table(table_text(measurements, options.netlist, source), options.output)
    except (TrimCodeError, conversion.MeasureError, codes.CodeError, OSError, UnicodeDecodeError) as problem:
        print(f"trim_codes: {problem}; no code table written", file=sys.stderr)
        return 1
    print(f"wrote {options.output}: {len(measurements)} keys")
    print(ends_text(table))
    print(drift_text(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
