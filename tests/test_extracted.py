# ============================================================================
# test_extracted.py               Extracted array capacitance against hand values
# ============================================================================

import subprocess
from pathlib import Path

import pytest

from zapsampler import cells, spice
from zapsampler.primitives.cap import CapArray, CapCmim

ROOT = Path(__file__).resolve().parent.parent
ARRAYS = sorted(name for name, primitive in cells.primitives().items() if isinstance(primitive, CapArray))


@pytest.fixture(scope="module")
def extracted():
    missing = [name for name in ARRAYS if not (ROOT / "build" / "gds" / f"{name}.gds").exists()]
    if missing:
        pytest.fail(f"no built GDS for {', '.join(missing)}; run make first")
    done = subprocess.run(["signoff", "extract", "signoff/primitives.toml", *ARRAYS], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    return {name: spice.read((ROOT / "build" / "extracted" / f"{name}.spice").read_text())[name] for name in ARRAYS}


def between(subcircuit, first, second):
    """MIM and wiring capacitance between two nets of an extracted netlist, in F."""
    total = 0.0
    for item in subcircuit.instances:
        nets = {node.split("__")[0] for node in item.nodes[:2]}
        if nets != {first, second}:
            continue
        if item.model == "cap_cmim":
            total += CapCmim(spice.number(item.params["w"]) * 1e6, spice.number(item.params["l"]) * 1e6).capacitance
        elif item.model == "c":
            total += spice.number(item.params["value"])
    return total


@pytest.mark.parametrize("name", ARRAYS)
def test_array_capacitance_near_hand_value(extracted, name):
    array = cells.primitives()[name]
    for bottom, units in zip(array.bottoms, array.counts):
        # units x (area x 1.5 fF/um2 + perimeter x 0.04 fF/um)
        hand = units * array.unit.capacitance
        found = between(extracted[name], "TOP", bottom)
        assert found == pytest.approx(hand, rel=0.10), f"{name} TOP to {bottom}: {found:.4g} F against {hand:.4g} F"
