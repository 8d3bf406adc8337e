#!/usr/bin/env python3
"""Type out the cell listing of ligaf_dac (cells/ligaf_dac.cell)."""
import sys
from pathlib import Path

UNIT_WIDTH = 0.42            # every mirror finger, diode and outputs alike
UNIT_LENGTH = 8
SWITCH = "W=0.42 L=0.15"     # bit and series switches alike
BITS = 8
DIODE_GROUPS = [             # units per group and the drain node it joins
    ("always", 31, "ibdac"),
    ("x3 and x1", 31, "rangeb"),
    ("x1 only", 124, "rangec"),
]
COPIES = [                   # prefix, output, gate of the series switch, bit lines
    ("s1", "is1", "vss", "codeb"),
    ("s2", "is2", "vss", "codeb"),
    ("o1", "iosc", "oscb", "trialb"),
    ("o2", "iosc", "oscb", "trialb"),
    ("o3", "iosc", "oscb", "trialb"),
    ("o4", "iosc", "oscb", "trialb"),
]
ENABLE_NOTE = {
    "vss": "always on, copies the enable switch",
    "oscb": "enable, one drain a copy on iosc",
}


def unit(count):
    """count parallel unit devices as one kit instance.

    The kit scales each device's threshold spread by 1/sqrt(W L mult), so one
    instance of mult units draws the spread of their sum. A wide device or
    fingers would not do: pfet_01v8 carries a strong narrow-width effect, and
    W=53.76 draws a hundredth of the current of 128 units of 0.42.
    """
    return f"W={UNIT_WIDTH} L={UNIT_LENGTH} mult={count}"


def inverter(lines, name, source, target):
    lines.append(f"MI{name}P pfet_01v8 D={target} G={source} S=dvdd B=dvdd W=0.42 L=1   # static, size for leakage")
    lines.append(f"MI{name}N nfet_01v8_lvt D={target} G={source} S=vss B=vss W=0.42 L=4   # long against lvt leakage at dvdd")


def listing():
    codes = [f"code{k}" for k in range(BITS)]
    trials = [f"trial{k}" for k in range(BITS)]
    lines = [
        "inout avdd vss dvdd",
        "in ibdac " + " ".join(codes) + " " + " ".join(trials) + " rng0 rng1 osc_en",
        "out is1 is2 iosc",
        "",
        "# INVERTERS ON DVDD",
    ]
    for k in range(BITS):
        inverter(lines, f"C{k}", f"code{k}", f"codeb{k}")
    for k in range(BITS):
        inverter(lines, f"T{k}", f"trial{k}", f"trialb{k}")
    inverter(lines, "R0", "rng0", "rngb0")
    inverter(lines, "R1", "rng1", "rngb1")
    inverter(lines, "EN", "osc_en", "oscb")

    lines += ["", "# REFERENCE DIODE",
              "# The diode is split so that range sets how many units share the 0.5 nA from",
              "# ibdac (31 at x6, 62 at x3, 186 at x1). The outputs keep their sizes, so every",
              "# copy scales together. The range switches sit at the gate level and are nfets,",
              "# because a pfet there would see only 0.3 V of gate drive at ss."]
    for index, (group, count, drain) in enumerate(DIODE_GROUPS, 1):
        lines.append(f"MD{index} pfet_01v8 D={drain} G=ibdac S=avdd B=avdd {unit(count)}   # {count} units, {group}")
    lines.append("MRB nfet_01v8_lvt D=rangeb G=rngb1 S=ibdac B=vss W=0.42 L=1   # on at x3 and x1")
    lines.append("MRC1 nfet_01v8_lvt D=rangec G=rngb0 S=rangem B=vss W=0.42 L=1   # on at x1")
    lines.append("MRC2 nfet_01v8_lvt D=rangem G=rngb1 S=ibdac B=vss W=0.42 L=1   # on at x1")

    lines += ["", "# OUTPUT COPIES",
              "# Every copy ends in a series switch: the oscillator copies use it as their enable,",
              "# and the section copies keep theirs on so that all six chains match. It also",
              "# holds every bit node near the same voltage, which keeps the MSB step within",
              "# a fraction of an LSB, and leaves one drain a copy on iosc when it is off."]
    for prefix, output, enable, bitline in COPIES:
        lines += ["", f"# COPY {prefix.upper()} TO {output.upper()}"]
        join = f"{prefix}j"
        for k in range(BITS):
            node = f"{prefix}b{k}"
            lines.append(f"M{prefix.upper()}B{k} pfet_01v8 D={node} G=ibdac S=avdd B=avdd {unit(2 ** k)}   # bit {k}, {2 ** k} unit{'s' if k else ''}")
            lines.append(f"M{prefix.upper()}S{k} pfet_01v8 D={join} G={bitline}{k} S={node} B=avdd {SWITCH}   # off hard with the gate at dvdd")
            lines.append(f"C{prefix.upper()}B{k} capa p={node} m=vss value=1f   # bit node")
        lines.append(f"M{prefix.upper()}E pfet_01v8 D={output} G={enable} S={join} B=avdd {SWITCH}   # {ENABLE_NOTE[enable]}")
        lines.append(f"C{prefix.upper()}J capa p={join} m=vss value=3f   # join node")

    lines += ["", "# WIRE LOADS",
              "CGATE capa p=ibdac m=vss value=50f   # gate line across the array",
              "CRB capa p=rangeb m=vss value=2f     # range node",
              "CRC capa p=rangec m=vss value=2f     # range node",
              "CRM capa p=rangem m=vss value=1f     # range node"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "cells/ligaf_dac.cell"
    Path(target).write_text(listing())
