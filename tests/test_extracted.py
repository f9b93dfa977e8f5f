# ============================================================================
# test_extracted.py               Extracted array capacitance from an AC run
# ============================================================================

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from zapsampler import cells, kit as kits, spice
from zapsampler.primitives.cap import CapArray, CapCmim

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "extracted"
ARRAYS = sorted(name for name, primitive in cells.primitives().items() if isinstance(primitive, CapArray))

FREQUENCY = 1e6
TOLERANCE = 0.10
HANG_GUARD_S = 600
RESULT = re.compile(r"^capacitance (\S+) = (.*?)\s*$", re.M)


class MeasureError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# AC run of one extracted array
# ----------------------------------------------------------------------------

def deck(netlist, cell, ports, plates, kit):
    """One copy of the cell a plate: that plate driven, TOP through an ammeter,
    every other port at ground."""
    lines = [f"* {cell} capacitance from an AC run",
             f".lib {kit.models / 'cornerCAP.lib'} cap_typ",
             f".include {netlist}", ""]
    for plate in plates:
        nodes = {"TOP": f"top_{plate}", plate: f"drive_{plate}"}
        lines += [f"X{plate} {' '.join(nodes.get(port, '0') for port in ports)} {cell}",
                  f"Vtop_{plate} top_{plate} 0 dc 0",
                  f"Vdrive_{plate} drive_{plate} 0 dc 0 ac 1", ""]
    lines += [".control", "set num_threads=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for plate in plates:
        lines += [f"let c_{plate} = abs(imag(i(Vtop_{plate}))) / (2 * pi * {FREQUENCY:g})",
                  f'echo "capacitance {plate} = $&c_{plate}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_capacitances(output, plates):
    """{plate: F} from the run's printout. Every plate must be printed once,
    as a positive number, and the run must print no error."""
    errors = [line.strip() for line in output.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise MeasureError(f"ngspice reported {errors[0]!r}")
    found = {}
    for plate, text in RESULT.findall(output):
        if plate in found:
            raise MeasureError(f"ngspice printed the capacitance of {plate} twice")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"cannot read the capacitance of {plate} from {text!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"the capacitance of {plate} is {text}, not a positive number")
        found[plate] = value
    missing = [plate for plate in plates if plate not in found]
    if missing:
        raise MeasureError(f"ngspice printed no capacitance for {', '.join(missing)}")
    return found


def simulate(netlist, cell, plates, folder, kit=None):
    """{plate: F} between TOP and each plate of the cell in the netlist."""
    kit = kit or kits.default()
    netlist = Path(netlist)
    if not netlist.is_file():
        raise MeasureError(f"no extracted netlist {netlist}")
    try:
        subcircuits = spice.read(netlist.read_text())
    except spice.SpiceError as problem:
        raise MeasureError(f"cannot read {netlist}: {problem}") from None
    if cell not in subcircuits:
        raise MeasureError(f"{netlist} holds no subcircuit {cell}")
    ports = subcircuits[cell].ports
    absent = [port for port in ["TOP", *plates] if port not in ports]
    if absent:
        raise MeasureError(f"subcircuit {cell} in {netlist} has no port {', '.join(absent)}")

    # The kit's start-up file sits beside the deck, as the kit expects.
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.root / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    path = folder / f"{cell}_ac.sp"
    path.write_text(deck(netlist.resolve(), cell, ports, plates, kit))
    environment = {**os.environ, "PDK_ROOT": str(kit.root.parent), "PDK": kit.name, "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=HANG_GUARD_S)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"ngspice did not finish {path} in {HANG_GUARD_S} s") from None
    output = done.stdout + done.stderr
    if done.returncode != 0:
        raise MeasureError(f"ngspice failed on {path} (exit {done.returncode}):\n{output[-2000:]}")
    return read_capacitances(output, plates)


def near_hand(found, hand):
    return abs(found / hand - 1) <= TOLERANCE


# ----------------------------------------------------------------------------
# Arrays against their hand values
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def extracted():
    missing = [name for name in ARRAYS if not (ROOT / "build" / "gds" / f"{name}.gds").exists()]
    if missing:
        pytest.fail(f"no built GDS for {', '.join(missing)}; run make views first")
    done = subprocess.run(["signoff", "extract", "signoff/primitives.toml", *ARRAYS], cwd=ROOT,
                          capture_output=True, text=True, timeout=HANG_GUARD_S)
    assert done.returncode == 0, done.stdout + done.stderr
    paths = {name: ROOT / "build" / "extracted" / f"{name}.spice" for name in ARRAYS}
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        pytest.fail(f"signoff extract wrote no {', '.join(missing)}")
    return paths


@pytest.mark.parametrize("name", ARRAYS)
def test_extracted_ports_are_the_schematic_ports(extracted, name):
    ports = spice.read(extracted[name].read_text())[name].ports
    assert sorted(ports) == sorted(cells.primitives()[name].ports)


@pytest.mark.parametrize("name", ARRAYS)
def test_array_capacitance_near_hand_value(extracted, name, tmp_path):
    array = cells.primitives()[name]
    measured = simulate(extracted[name], name, array.bottoms, tmp_path)
    for plate, units in zip(array.bottoms, array.counts):
        hand = units * array.unit.capacitance
        found = measured[plate]
        print(f"{name} TOP to {plate}: {found * 1e15:.2f} fF from the AC run, {hand * 1e15:.2f} fF by hand, "
              f"{100 * (found / hand - 1):+.2f} %")
        assert near_hand(found, hand), f"{name} TOP to {plate}: {found:.4g} F against {hand:.4g} F by hand"


# ----------------------------------------------------------------------------
# Hand value and tolerance
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("w, l, femtofarads", [
    # 5.72 x 5.72 = 32.7184 um2 x 1.5 fF/um2 = 49.0776 fF, 4 x 5.72 = 22.88 um x 0.04 fF/um = 0.9152 fF
    (5.72, 5.72, 49.9928),
    # 10 x 2 = 20 um2 x 1.5 fF/um2 = 30 fF, 24 um x 0.04 fF/um = 0.96 fF
    (10.0, 2.0, 30.96),
])
def test_unit_capacitance_worked_by_hand(w, l, femtofarads):
    assert CapCmim(w, l).capacitance * 1e15 == pytest.approx(femtofarads, rel=1e-6)


@pytest.mark.parametrize("ratio, near", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_tolerance_edges(ratio, near):
    assert near_hand(ratio * 100e-15, 100e-15) is near


# ----------------------------------------------------------------------------
# Printout and run failures
# ----------------------------------------------------------------------------

def test_capacitances_read_by_plate():
    text = (CASES / "ac_good.log").read_text()
    assert read_capacitances(text, ["B1", "B2"]) == {"B1": 1.01192e-13, "B2": 9.87654e-14}
    reversed_ = "\n".join(reversed(text.splitlines()))
    assert read_capacitances(reversed_, ["B1", "B2"]) == {"B1": 1.01192e-13, "B2": 9.87654e-14}


@pytest.mark.parametrize("case, problem", [
    ("ac_garbled", "cannot read the capacitance of B1"),
    ("ac_missing", "no capacitance for B2"),
    ("ac_repeated", "B1 twice"),
    ("ac_zero", "B2 is 0.00000E\\+00, not a positive"),
    ("ac_error", "reported 'Error: no such vector"),
])
def test_bad_printout_fails(case, problem):
    with pytest.raises(MeasureError, match=problem):
        read_capacitances((CASES / f"{case}.log").read_text(), ["B1", "B2"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="no extracted netlist"):
        simulate(tmp_path / "caparray_s.spice", "caparray_s", ["B1", "B2"], tmp_path / "run")


def test_missing_port_fails(tmp_path):
    with pytest.raises(MeasureError, match="has no port B1, B2"):
        simulate(CASES / "renamed.spice", "caparray_s", ["B1", "B2"], tmp_path)


def test_failed_simulation_fails(tmp_path):
    with pytest.raises(MeasureError, match="ngspice failed"):
        simulate(CASES / "broken.spice", "caparray_s", ["B1", "B2"], tmp_path)
