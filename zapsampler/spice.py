# ============================================================================
# spice.py                        SPICE subcircuit writer and reader
# ============================================================================

import re
from dataclasses import dataclass, field

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class SpiceError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)


def subcircuit(name, ports, lines):
    return "\n".join([f".subckt {name} {' '.join(ports)}", *lines, f".ends {name}"]) + "\n"


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not match:
        raise SpiceError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2] or "", 1.0)


def read(text):
    """{name: Subcircuit} of every .subckt in the text: X lines, and R and C lines as elements."""
    lines, found, current = [], {}, None
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    for number_, line in enumerate(lines, 1):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise SpiceError(f"line {number_}: misplaced .subckt")
            current = Subcircuit(words[1], words[2:])
        elif keyword == ".ends":
            if current is None:
                raise SpiceError(f"line {number_}: .ends without .subckt")
            found[current.name] = current
            current = None
        elif keyword.startswith("x"):
            if current is None:
                raise SpiceError(f"line {number_}: instance outside a subcircuit")
            plain = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if not plain:
                raise SpiceError(f"line {number_}: instance {words[0]} has no model")
            current.instances.append(Instance(words[0], plain[:-1], plain[-1], params))
        elif keyword[0] in "rc":
            if current is None:
                raise SpiceError(f"line {number_}: element outside a subcircuit")
            if len(words) < 4:
                raise SpiceError(f"line {number_}: element {words[0]} needs two nodes and a value")
            current.instances.append(Instance(words[0], words[1:3], keyword[0], {"value": words[3]}))
        elif keyword.startswith("."):
            continue
        else:
            raise SpiceError(f"line {number_}: cannot read {line!r}")
    if current is not None:
        raise SpiceError(f"subcircuit {current.name} has no .ends")
    return found
