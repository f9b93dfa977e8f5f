# ============================================================================
# kit.py                          Process kit paths, layer map and rules
# ============================================================================

import functools
import json
import os
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

KIT_FOLDERS = {"ihp-sg13g2": "ihp-sg13g2"}
DEFAULT_KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def klayout_path(self):
        return self.root / "libs.tech" / "klayout"

    @property
    def layer_properties(self):
        return self.klayout_path / "tech" / "sg13g2.lyp"

    @property
    def tech_params_file(self):
        return self.klayout_path / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"

    @property
    def models(self):
        return self.root / "libs.tech" / "ngspice" / "models"

    @functools.cached_property
    def layers(self):
        """{'Metal1.drawing': (8, 0), ...} from the kit's layer properties."""
        try:
            tree = ElementTree.parse(self.layer_properties)
        except (OSError, ElementTree.ParseError) as problem:
            raise KitError(f"cannot read the layer map of kit {self.name}: {problem}") from None
        found = {}
        for entry in tree.iter("properties"):
            name, source = entry.findtext("name"), entry.findtext("source")
            if not name or not source or "/" not in source:
                continue
            layer, _, datatype = source.partition("@")[0].partition("/")
            if layer.strip().isdigit() and datatype.strip().isdigit():
                found[name.strip()] = (int(layer), int(datatype))
        if "Metal1.drawing" not in found:
            raise KitError(f"the layer map of kit {self.name} ({self.layer_properties}) names no Metal1.drawing")
        return found

    @functools.cached_property
    def rules(self):
        """The PCells' own design parameters, in um where they are lengths."""
        try:
            table = json.loads(self.tech_params_file.read_text())["techParams"]
        except (OSError, ValueError, KeyError) as problem:
            raise KitError(f"cannot read the design rules of kit {self.name}: {problem}") from None
        return table

    def layer(self, name):
        try:
            return self.layers[name]
        except KeyError:
            raise KitError(f"kit {self.name} has no layer {name}") from None

    def rule(self, name):
        """A length rule in nm."""
        try:
            return round(float(self.rules[name]) * 1000)
        except KeyError:
            raise KitError(f"kit {self.name} has no rule {name}") from None
        except ValueError:
            raise KitError(f"kit {self.name} rule {name} is not a number: {self.rules[name]!r}") from None

    def length(self, name):
        """A parameter written with a unit suffix ('0.13u'), in um."""
        text = str(self.rules[name]).strip()
        scale = {"u": 1.0, "n": 1e-3, "m": 1e3}.get(text[-1:], None)
        if scale is None:
            return float(text)
        return float(text[:-1]) * scale


def load(name=DEFAULT_KIT, pdk_root=None):
    if name not in KIT_FOLDERS:
        raise KitError(f"unknown kit {name!r}; the project knows {', '.join(sorted(KIT_FOLDERS))}")
    base = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not base:
        raise KitError("PDK_ROOT is not set, so the process kit cannot be found")
    root = Path(base) / KIT_FOLDERS[name]
    if not (root / "libs.tech" / "klayout").is_dir():
        raise KitError(f"kit {name} is missing: no {root}/libs.tech/klayout")
    return Kit(name, root)


@functools.cache
def default():
    return load()
