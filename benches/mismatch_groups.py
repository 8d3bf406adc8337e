#!/usr/bin/env python3
"""Cutoff, ripple and oscillator period at a fixed code with mismatch left on one group of devices.

The kit draws each device's threshold shift inside its own subcircuit. A copy
of that subcircuit with the draw switched off takes every device outside the
group, so the spread over samples is the group's share alone.
"""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.lib import calibrate, circuit  # noqa: E402
from model import search  # noqa: E402
from benches.lib.ngspice import NgspiceError  # noqa: E402

KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous/models_fet.spice"
DEVICES = ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8")

# group number: (cell, instance pattern); 0 keeps every draw
GROUPS = {
    0: None,
    1: ("ligaf_s1", r"XM[12][PN]?[A-H]$"),   # s1 reference diode and tails
    2: ("ligaf_s1", r"XMS"),             # s1 follower sinks
    3: ("ligaf_s1", r"X"),
    4: ("ligaf_s2", r"X"),
    5: ("ligaf_cmfb", r"X"),
    6: ("ligaf_dac", r"X"),
    7: ("ligaf_bias", r"X"),
    8: ("ligaf_osc", r"X"),
    9: ("ligaf_comp", r"X"),
    10: ("ligaf_s2", r"XM[12][PN]?[A-H]$"),  # s2 reference diode and tails
    11: ("ligaf_s2", r"XMS"),               # s2 follower sinks
    12: ("ligaf_s2", r"XM[4-7]$"),          # s2 gm1 pairs
    13: ("ligaf_s2", r"XM([89]|1[01])$"),   # s2 loads
    14: ("ligaf_s2", r"XM1[23]$"),          # s2 followers
    15: ("ligaf_dac", r"XMS[12]"),          # the filter's two DAC copies
}


def undrawn_models():
    text = KIT_MODELS.read_text()
    copies = []
    for name in DEVICES:
        found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.S | re.M)
        if found is None:
            raise circuit.BenchError(f"no subcircuit {name} in {KIT_MODELS}")
        copies.append(found.group(0).replace(name + " ", name + "_undrawn ", 1).replace("MC_MM_SWITCH", "0"))
    return "\n".join(copies)


def netlist_for(source, group):
    kept = GROUPS[group]
    cell = None
    lines = []
    for line in Path(source).read_text().splitlines():
        opened = re.match(r"\.subckt\s+(\S+)", line, re.I)
        if opened:
            cell = opened.group(1)
        drawn = kept is None or (cell == kept[0] and re.match(kept[1], line.split()[0] if line.split() else ""))
        if line[:1] in "Xx" and not drawn:
            for name in DEVICES:
                line = re.sub(rf"\b{name}\b", name + "_undrawn", line)
        lines.append(line)
    return undrawn_models() + "\n" + "\n".join(lines) + "\n"


def main():
    env = circuit.environment()
    fsel = circuit.setting(env["fsel"])
    group = int(float(os.environ.get("SIGNOFF_GROUP", "0")))
    if group not in GROUPS:
        raise circuit.BenchError(f"no device group {group}")
    path = Path(env["dir"]) / "cells_grouped.spice"
    path.write_text(netlist_for(env["netlist"], group))
    env["netlist"] = str(path)

    code = search.read_constants().typical_code[search.setting_of(fsel)]
    with calibrate.open_simulator(env, fsel, "mismatch_groups") as simulator:
        found = calibrate.oscillator_periods(simulator, fsel, code)
        freq, gain = calibrate.filter_response(simulator, code, fsel)
        fc, ripple = calibrate.cutoff_and_ripple(freq, gain)
    print(f"fc_hz = {fc:.4f}")
    print(f"ripple_db = {ripple:.4f}")
    print(f"steady_us = {found[0] * 1e6:.4f}")
    print(f"fc_times_period = {fc * found[0]:.6f}")


if __name__ == "__main__":
    try:
        main()
    except (circuit.BenchError, NgspiceError, ValueError) as error:
        print(f"mismatch_groups failed: {error}", file=sys.stderr)
        sys.exit(1)
