# ============================================================================
# leaves.py                       Batch PCell run and leaf cache
# ============================================================================

import json
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import kit as kits

BATCH_SCRIPT = Path(__file__).with_name("pcell_batch.py")


class LeafError(RuntimeError):
    pass


@dataclass(frozen=True)
class Leaf:
    """One kit PCell with its parameters, given as the strings the PCell takes."""

    pcell: str
    params: tuple

    @property
    def key(self):
        words = [self.pcell] + [f"{name}{value}" for name, value in self.params]
        return re.sub(r"[^A-Za-z0-9_]", "p", "_".join(words))

    def path(self, folder):
        return Path(folder) / f"{self.key}.gds"


def make(leaves, folder, kit=None):
    """Draw every leaf that is not cached yet, in one KLayout run. Returns {leaf: path}."""
    kit = kit or kits.default()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    wanted = sorted(set(leaves), key=lambda leaf: leaf.key)
    missing = [leaf for leaf in wanted if not leaf.path(folder).exists()]
    if missing:
        klayout = shutil.which("klayout")
        if klayout is None:
            raise LeafError("klayout is not on PATH; the kit's PCells need it")
        with tempfile.TemporaryDirectory() as scratch:
            jobs = [{"key": leaf.key, "pcell": leaf.pcell, "params": dict(leaf.params),
                     "path": str(Path(scratch) / f"{leaf.key}.gds")} for leaf in missing]
            jobs_file = Path(scratch) / "jobs.json"
            jobs_file.write_text(json.dumps(jobs, indent=1))
            environment = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_path), KLAYOUT_HOME=scratch)
            done = subprocess.run([klayout, "-zz", "-r", str(BATCH_SCRIPT), "-rd", f"jobs={jobs_file}"],
                                  env=environment, capture_output=True, text=True, timeout=600)
            for job in jobs:
                if not Path(job["path"]).exists():
                    raise LeafError(f"the PCell batch did not draw {job['key']}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
            if done.returncode != 0:
                raise LeafError(f"the PCell batch failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
            # Copied in last, so an interrupted batch leaves no partial cache entry.
            for job in jobs:
                shutil.copyfile(job["path"], folder / f"{job['key']}.gds")
    return {leaf: leaf.path(folder) for leaf in wanted}


def read(path, key):
    layout = db.Layout()
    layout.read(str(path))
    if not layout.has_cell(key):
        raise LeafError(f"{path} holds no cell {key}")
    return layout
