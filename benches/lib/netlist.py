import re
import shlex
from pathlib import Path
from typing import NamedTuple

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$")

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"


class Element(NamedTuple):
    name: str      # instance name, lower case
    kind: str      # nfet, pfet, mim, cap, other
    nodes: tuple
    value: float   # capacitance of a plain capacitor, else 0


class NetlistError(ValueError):
    pass


def number(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def _lines(text):
    joined = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError("continuation before the first line")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def _element(words):
    name = words[0]
    if name.startswith("x"):
        positional = [word for word in words[1:] if "=" not in word]
        model = positional[-1]
        nodes = tuple(positional[:-1])
        kind = {NFET: "nfet", PFET: "pfet", MIM: "mim"}.get(model, "other")
        if kind in ("nfet", "pfet") and len(nodes) != 4:
            raise NetlistError(f"{name}: a transistor needs four nodes, got {nodes}")
        if kind == "mim" and len(nodes) != 2:
            raise NetlistError(f"{name}: a MIM capacitor needs two nodes, got {nodes}")
        return Element(name, kind, nodes, 0.0)
    if name.startswith("c"):
        if len(words) < 4:
            raise NetlistError(f"{name}: a capacitor needs two nodes and a value")
        return Element(name, "cap", (words[1], words[2]), number(words[3]))
    return Element(name, "other", tuple(words[1:3]), 0.0)


def read(path):
    """Elements of every subcircuit in a netlist, by subcircuit name."""
    cells = {}
    current = None
    for line in _lines(Path(path).read_text().lower()):
        words = shlex.split(line)
        if words[0] == ".subckt":
            current = cells.setdefault(words[1], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and not words[0].startswith("."):
            current.append(_element(words))
    if not cells:
        raise NetlistError(f"{path} holds no subcircuit")
    return cells


def mosfet(path, element):
    """The simulator's name for a kit transistor inside the instance path."""
    model = NFET if element.kind == "nfet" else PFET
    return f"@m.{path}.{element.name}.m{model}"


def mim(path, element):
    return f"@c.{path}.{element.name}.c1[capacitance]"
