#!/usr/bin/env python3
"""Type out an xschem schematic from a cell listing (cells/NAME.cell)."""
import re
import sys
from pathlib import Path

SYMBOLS = {
    "nfet_01v8_lvt": ("sky130_fd_pr/nfet_01v8_lvt.sym", {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}),
    "pfet_01v8": ("sky130_fd_pr/pfet_01v8.sym", {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}),
    "cap_mim_m3_1": ("sky130_fd_pr/cap_mim_m3_1.sym", {"c0": (0, -30), "c1": (0, 30)}),
    "diode_pw2nd_05v5": ("sky130_fd_pr/diode.sym", {"d0": (0, 30), "d1": (0, -30)}),
    "diode_pd2nw_05v5": ("sky130_fd_pr/diode.sym", {"d0": (0, 30), "d1": (0, -30)}),
    "diode_pw2dn": ("sky130_fd_pr/diode.sym", {"d0": (0, 30), "d1": (0, -30)}),
    "capa": ("capa.sym", {"p": (0, -30), "m": (0, 30)}),
}
PORT_SYMBOL = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
FET_DEFAULTS = {
    "nf": "1", "mult": "1",
    "ad": "\"'int((nf+1)/2) * W/nf * 0.29'\"", "pd": "\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"",
    "as": "\"'int((nf+2)/2) * W/nf * 0.29'\"", "ps": "\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"",
    "nrd": "\"'0.29 / W'\"", "nrs": "\"'0.29 / W'\"", "sa": "0", "sb": "0", "sd": "0",
}
COLUMNS = 4
PITCH_X, PITCH_Y = 520, 200


def parse(path):
    ports, devices = [], []
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line, _, comment = raw.partition("#")
        words = line.split()
        if not words:
            continue
        if words[0] in PORT_SYMBOL:
            ports += [(words[0], name) for name in words[1:]]
            continue
        if len(words) < 2 or words[1] not in SYMBOLS:
            sys.exit(f"{path}:{number}: unknown device line: {raw}")
        name, model = words[0], words[1]
        pins, params = {}, {}
        for word in words[2:]:
            key, _, value = word.partition("=")
            if not value:
                sys.exit(f"{path}:{number}: expected key=value, got {word}")
            (pins if key in SYMBOLS[model][1] else params)[key] = value
        missing = set(SYMBOLS[model][1]) - set(pins)
        if missing:
            sys.exit(f"{path}:{number}: {name} leaves pins {sorted(missing)} open")
        devices.append((name, model, pins, params, comment.strip()))
    return ports, devices


def attributes(name, model, params):
    if model == "capa":
        return f"name={name} m=1 value={params['value']}"
    if model.startswith("diode"):
        # Listings give um2 and um. The kit's diode models take square metres
        # and metres: the scale option does not reach a diode's area.
        area = float(params["area"]) * 1e-12
        perim = float(params["perim"]) * 1e-6
        kit_name = "model__parasitic__diode_pw2dn" if model == "diode_pw2dn" else model
        return f"name={name} model={kit_name} area={area:.4g} perim={perim:.4g} spiceprefix=X"
    if model == "cap_mim_m3_1":
        return f"name={name} model={model} W={params['W']} L={params['L']} MF=1 spiceprefix=X"
    values = dict(FET_DEFAULTS, **params)
    body = " ".join(f"{key}={value}" for key, value in values.items())
    return f"name={name} {body} model={model} spiceprefix=X"


def main(source, target):
    ports, devices = parse(source)
    lines = ["v {xschem version=3.4.5 file_version=1.2}",
             f"G {{}}", "K {}", "V {}", "S {}", "E {}",
             f"T {{Typed out by tools/mksch.py from {Path(source).name}; edit that file, not this one.}} 0 -160 0 0 0.4 0.4 {{}}"]
    for index, (direction, name) in enumerate(ports):
        lines.append(f"C {{{PORT_SYMBOL[direction]}}} {-200} {index * 40} 0 0 {{name=p{index} lab={name}}}")
    for index, (name, model, pins, params, comment) in enumerate(devices):
        x = (index % COLUMNS) * PITCH_X
        y = (index // COLUMNS) * PITCH_Y
        symbol, offsets = SYMBOLS[model]
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes(name, model, params)}}}")
        for pin, (dx, dy) in offsets.items():
            flip = 1 if dx > 0 or (dx == 0 and pin in ("c0", "p", "d1")) else 0
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{index}{pin} sig_type=std_logic lab={pins[pin]}}}")
        if comment:
            text = comment.replace("{", "(").replace("}", ")")
            lines.append(f"T {{{text}}} {x + 60} {y + 40} 0 0 0.2 0.2 {{}}")
    Path(target).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3 or not re.search(r"\.cell$", sys.argv[1]):
        sys.exit("usage: mksch.py CELL.cell CELL.sch")
    main(sys.argv[1], sys.argv[2])
