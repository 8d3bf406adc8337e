#!/usr/bin/env python3
"""Write the xschem schematic of ligaf_dac, a regular array, to xschem/ligaf_dac.sch."""
import sys
from pathlib import Path

UNIT_WIDTH = 0.84            # 13.4 um2 a unit, every mirror finger, diode and outputs alike
UNIT_LENGTH = 16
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
INVERTER_NOTE = ("static, size for leakage", "long against lvt leakage at dvdd")
SENSE_UNITS = 64             # MG1, the line diode MGB is LINE_RATIO times as many
LINE_RATIO = 4
DRIVER = {                   # name: model, size, note
    "MG1": ("pfet_01v8", f"W=0.84 L=1 mult={SENSE_UNITS}", "senses ibdac; short units\nso that MGB stays small"),
    "MSA": ("nfet_01v8_lvt", "W=0.42 L=0.5", "on while osc_en is high,\nnA only, so minimum"),
    "MG3": ("nfet_01v8_lvt", "W=4 L=8", "mirror input, 32 um2\nfor a 3% mirror match"),
    "MG2": ("nfet_01v8_lvt", f"W=4 L=8 mult={LINE_RATIO}", f"line sink,\n{LINE_RATIO} x MG3"),
    "MGB": ("pfet_01v8", f"W=0.84 L=1 mult={LINE_RATIO * SENSE_UNITS}",
            f"line diode,\n{LINE_RATIO} x MG1: its gm\nputs the line's pole\nabove the crossover"),
    "MGS": ("nfet_01v8_lvt", "W=0.42 L=0.5", "one switch for MG2 and\nMGB, so one junction\non the line; off it\nsees a negative Vgs"),
    "MSW": ("nfet_01v8_lvt", "W=0.42 L=1", "the reference's diode\nwhile osc_en is low"),
}
HOLD_CAP = "W=40 L=40"       # about 3.3 pF MIM on ibdac, sets the outer loop's crossover

FET_DEFAULTS = (
    ("nf", "1"), ("mult", "1"),
    ("ad", "\"'int((nf+1)/2) * W/nf * 0.29'\""), ("pd", "\"'2*int((nf+1)/2) * (W/nf + 0.29)'\""),
    ("as", "\"'int((nf+2)/2) * W/nf * 0.29'\""), ("ps", "\"'2*int((nf+2)/2) * (W/nf + 0.29)'\""),
    ("nrd", "\"'0.29 / W'\""), ("nrs", "\"'0.29 / W'\""), ("sa", "0"), ("sb", "0"), ("sd", "0"),
)
SYMBOL = {"nfet_01v8_lvt": "sky130_fd_pr/nfet_01v8_lvt.sym", "pfet_01v8": "sky130_fd_pr/pfet_01v8.sym",
          "capa": "capa.sym", "mim": "sky130_fd_pr/cap_mim_m3_1.sym"}
FET_PINS = {"nfet_01v8_lvt": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
            "pfet_01v8": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}}
CAP_PINS = {"p": (0, -30), "m": (0, 30)}


def unit(count):
    """count parallel unit devices as one kit instance.

    The kit scales each device's threshold spread by 1/sqrt(W L mult), so one
    instance of mult units draws the spread of their sum. A wide device or
    fingers would not do: pfet_01v8 carries a strong narrow-width effect, and
    W=53.76 draws a hundredth of the current of 128 units of 0.42.
    """
    return f"W={UNIT_WIDTH} L={UNIT_LENGTH} mult={count}"


def words(text):
    return dict(word.split("=", 1) for word in text.split())


class Sheet:
    """The devices in netlist order, their places, and the wires between them."""

    def __init__(self):
        self.ports, self.devices, self.labels, self.wires, self.texts = [], [], [], [], []

    def port(self, kind, name, x, y, flip=0):
        symbol = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[kind]
        self.ports.append(f"C {{{symbol}}} {x} {y} 0 {flip} {{name=p{len(self.ports) + 1} lab={name}}}")
        return (x, y)

    def fet(self, name, model, params, x, y, flip=0):
        values = dict(FET_DEFAULTS)
        values.update(words(params))
        hide = "text_size_5=0" + (" text_size_8=0" if model.startswith("nfet") else " text_size_7=0")
        body = " ".join(f"{key}={value}" for key, value in values.items())
        self.devices.append(f"C {{{SYMBOL[model]}}} {x} {y} 0 {flip} "
                            f"{{name={name} {hide} {body} model={model} spiceprefix=X}}")
        return {pin: (x - dx if flip else x + dx, y + dy) for pin, (dx, dy) in FET_PINS[model].items()}

    def cap(self, name, value, x, y, rot=0):
        self.devices.append(f"C {{capa.sym}} {x} {y} {rot} 0 {{name={name} text_size_6=0 m=1 value={value}}}")
        turn = {0: lambda dx, dy: (dx, dy), 3: lambda dx, dy: (dy, -dx)}[rot]
        return {pin: (x + turn(*d)[0], y + turn(*d)[1]) for pin, d in CAP_PINS.items()}

    def mim(self, name, params, x, y, rot=0):
        self.devices.append(f"C {{{SYMBOL['mim']}}} {x} {y} {rot} 0 {{name={name} text_size_2=0 text_size_5=0 "
                            f"text_size_6=0 model=cap_mim_m3_1 {params} MF=1 spiceprefix=X}}")
        turn = {0: lambda dx, dy: (dx, dy), 3: lambda dx, dy: (dy, -dx)}[rot]
        return {pin: (x + turn(*d)[0], y + turn(*d)[1]) for pin, d in {"c0": (0, -30), "c1": (0, 30)}.items()}

    def label(self, point, net, flip=0):
        self.labels.append(f"C {{lab_pin.sym}} {point[0]} {point[1]} 0 {flip} "
                           f"{{name=l{len(self.labels) + 1} sig_type=std_logic lab={net}}}")

    def wire_name(self, point, net):
        self.labels.append(f"C {{lab_wire.sym}} {point[0]} {point[1]} 0 0 "
                           f"{{name=l{len(self.labels) + 1} sig_type=std_logic lab={net}}}")

    def rail(self, point, net):
        symbol = "gnd.sym" if net == "vss" else "vdd.sym"
        self.labels.append(f"C {{{symbol}}} {point[0]} {point[1]} 0 0 "
                           f"{{name=l{len(self.labels) + 1} lab={net} global=false}}")

    def wire(self, *points):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if (x1, y1) != (x2, y2):
                self.wires.append(f"N {x1} {y1} {x2} {y2} {{}}")

    def line(self, points):
        """a straight line through taps, cut at each so that every tap is a wire end"""
        self.wire(*sorted(set(points)))

    def text(self, body, x, y, size=0.22, note=True):
        self.texts.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{{'layer=8' if note else ''}}}")

    def write(self, path):
        lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        lines += self.texts + self.ports + self.devices + self.labels + self.wires
        Path(path).write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- places
PX = -1440                   # left edge: ports
XT = -120                    # ibdac trunk down the left of the array
XA, DXB = 0, 280             # column of bit 0, bit pitch
XE = XA + BITS * DXB         # series switches
XO = XE + 200                # iosc trunk
XP = XE + 380                # output ports
DYR = 300                    # row pitch, row 0 on y = 0
INVERTER_COLUMNS = (-1240, -780, -320)
INVERTER_TOP, INVERTER_PITCH = 560, 240


def inverters(sheet):
    """the code, trial, range and enable inverters on dvdd, one column each"""
    columns = [[(f"C{k}", f"code{k}", f"codeb{k}") for k in range(BITS)],
               [(f"T{k}", f"trial{k}", f"trialb{k}") for k in range(BITS)],
               [("R0", "rng0", "rngb0"), ("R1", "rng1", "rngb1"), ("EN", "osc_en", "oscb")]]
    placed = {}
    for X, column in zip(INVERTER_COLUMNS, columns):
        for row, (name, source, target) in enumerate(column):
            y = INVERTER_TOP + INVERTER_PITCH * row
            placed[name] = (X, y, source, target)
    return placed


DRIVER_ROWS = (-560, -440, -320)   # MG1 and MGB, switches, mirror


def driver(sheet):
    """the gate line's driver: MG1 compares ibdac with the switched line diode MGB"""
    top, middle, bottom = DRIVER_ROWS

    def fet(name, X, y, flip=0, note_dx=60):
        model, params, note = DRIVER[name]
        pins = sheet.fet(name, model, params, X + 20 if flip else X - 20, y, flip)
        sheet.text(f"{name}: {note}", X + note_dx, y - 40 if name != "MGS" else y - 150)
        return pins

    def gate_label(pins, net, flip=0):
        x, y = pins["G"]
        end = (x + 20, y) if flip else (x - 20, y)
        sheet.wire(pins["G"], end)
        sheet.label(end, net, flip)

    # SENSE STAGE
    X = -1200
    sense = fet("MG1", X, top, note_dx=-260)
    sheet.rail(sense["S"], "avdd"); sheet.wire(sense["B"], sense["S"])
    gate_label(sense, "ibdac")
    switch = fet("MSA", X, middle)
    sheet.label(switch["B"], "vss", 1)
    gate_label(switch, "osc_en")
    sheet.wire(sense["D"], switch["D"])
    sheet.wire_name((X, (top + middle) // 2), "sensed")
    mirror = fet("MG3", X, bottom, flip=1, note_dx=-220)
    sheet.rail(mirror["S"], "vss"); sheet.wire(mirror["B"], mirror["S"])
    join = bottom - 60
    sheet.wire(switch["S"], (X, join), mirror["D"])
    sheet.wire(mirror["G"], (X + 40, join), (X, join))
    sheet.wire_name((X, join - 10), "drive")

    # LINE SINK AND LINE DIODE
    X = -1000
    sink = fet("MG2", X, bottom)
    sheet.rail(sink["S"], "vss"); sheet.wire(sink["B"], sink["S"])
    sheet.wire(sink["G"], (-1160, bottom), (-1160, join))
    line = fet("MGB", X, top)
    sheet.rail(line["S"], "avdd"); sheet.wire(line["B"], line["S"])
    node = top + 60
    sheet.wire(line["D"], (X, node), sink["D"])
    sheet.wire_name((X, node + 10), "linej")
    opener = fet("MGS", -840, node + 60, flip=1, note_dx=100)
    sheet.label(opener["B"], "vss")
    gate_label(opener, "osc_en", 1)
    sheet.wire((X, node), (-840, node), opener["D"])
    sheet.wire(opener["S"], (-840, bottom + 30))
    sheet.wire(line["G"], (-1060, top), (-1060, top - 50), (-760, top - 50), (-760, bottom + 30), (-840, bottom + 30))
    sheet.label((-760, bottom + 30), "pgate", 1)

    # DIODE SWITCH AND HOLD CAPACITOR
    X = -520
    diode = fet("MSW", X, middle, flip=1, note_dx=40)
    sheet.label(diode["B"], "vss")
    gate_label(diode, "oscb", 1)
    sheet.wire(diode["D"], (X, top + 40))
    sheet.label((X, top + 40), "ibdac", 1)
    sheet.wire(diode["S"], (X, bottom + 30))
    sheet.label((X, bottom + 30), "pgate", 1)
    cap = sheet.mim("CH", HOLD_CAP, -300, middle)
    sheet.wire(cap["c0"], (-300, top + 40))
    sheet.label((-300, top + 40), "ibdac", 1)
    sheet.rail(cap["c1"], "vss")
    sheet.text("CH: 3.3 pF on ibdac puts the\nloop's crossover below the\nline's pole; bottom plate on vss", -260, middle + 20)


def draw():
    sheet = Sheet()
    sheet.text("ligaf_dac: binary-weighted current DAC. Generated by tools/mkdac.py; edit that script, not this file.",
               PX, -1120, 0.4, note=False)
    sheet.text("REFERENCE DIODE: the diode is split so that range sets how many units share the 0.5 nA from ibdac\n"
               "(31 at x6, 62 at x3, 186 at x1). The outputs keep their sizes, so every copy scales together. The range\n"
               "switches sit at the gate level and are nfets, because a pfet there would see only 0.3 V of gate drive at ss.",
               PX, -680)
    sheet.text("OUTPUT COPIES: every copy ends in a series switch: the oscillator copies use it as their enable, and the section\n"
               "copies keep theirs on so that all six chains match. It also holds every bit node near the same voltage, which keeps\n"
               "the MSB step within a fraction of an LSB, and leaves one drain a copy on iosc when it is off.\n"
               f"Each bit source is one kit instance of mult units (W={UNIT_WIDTH} L={UNIT_LENGTH}): the kit scales the threshold spread by 1/sqrt(W L mult),\n"
               "so one instance of mult units draws the spread of their sum; a wide device or fingers would not do (pfet_01v8 carries a\n"
               "strong narrow-width effect, and W=53.76 draws a hundredth of the current of 128 units of 0.42).",
               XA - 60, -680)

    sheet.text("LINE DRIVER: while osc_en is high the diode switch MSW opens and MG1 compares ibdac with the line diode MGB.\n"
               "MG2 sinks LINE_RATIO times MG1's current from the line, and MGB, of LINE_RATIO times MG1's units, takes it, so the\n"
               "loop settles with ibdac at pgate's level and the reference sees the same drain voltage in both states.\n"
               "While osc_en is low MSA and MGS are off and the line is the reference's own diode again.".replace("LINE_RATIO", str(LINE_RATIO)),
               PX, -1000)

    codes = [f"code{k}" for k in range(BITS)]
    trials = [f"trial{k}" for k in range(BITS)]
    placed_inverters = inverters(sheet)

    # ports in the .subckt order: avdd vss dvdd ibdac code0-7 trial0-7 rng0 rng1 osc_en is1 is2 iosc
    sheet.port("inout", "avdd", PX, -420, 1)
    sheet.port("inout", "vss", PX, -380, 1)
    sheet.port("inout", "dvdd", PX, -340, 1)
    p_ibdac = sheet.port("in", "ibdac", PX, 350)
    inputs = {}
    for name in codes + trials + ["rng0", "rng1", "osc_en"]:
        X, y, _, _ = next(v for v in placed_inverters.values() if v[2] == name)
        inputs[name] = sheet.port("in", name, X - 200, y)
    outputs = {}
    for row, name in ((0, "is1"), (1, "is2"), (4, "iosc")):
        outputs[name] = sheet.port("out", name, XP, DYR * row + 330)

    # INVERTERS ON DVDD
    for name, (X, y, source, target) in placed_inverters.items():
        p = sheet.fet(f"MI{name}P", "pfet_01v8", "W=0.42 L=1", X - 20, y - 60)
        n = sheet.fet(f"MI{name}N", "nfet_01v8_lvt", "W=0.42 L=4", X - 20, y + 60)
        sheet.rail(p["S"], "dvdd"); sheet.wire(p["B"], p["S"])
        sheet.rail(n["S"], "vss"); sheet.wire(n["B"], n["S"])
        sheet.wire(p["G"], (X - 60, y - 60), (X - 60, y))
        sheet.wire((X - 60, y), (X - 60, y + 60), n["G"])
        sheet.wire(inputs[source], (X - 60, y))
        sheet.wire(p["D"], (X, y))
        sheet.wire((X, y), n["D"])
        sheet.wire((X, y), (X + 60, y))
        sheet.label((X + 60, y), target, 1)
    sheet.text(f"INVERTERS ON DVDD\nMIxxP: {INVERTER_NOTE[0]}\nMIxxN: {INVERTER_NOTE[1]}",
               INVERTER_COLUMNS[0] - 200, INVERTER_TOP - 170)

    # REFERENCE DIODE AND RANGE SWITCHES
    diode_x = {"ibdac": -300, "rangeb": -500, "rangec": -700}
    gate_taps = [(-200, 0), (XT, 0)]
    bottom_taps = [(-880, 350)]
    for index, (group, count, drain) in enumerate(DIODE_GROUPS, 1):
        X = diode_x[drain]
        d = sheet.fet(f"MD{index}", "pfet_01v8", unit(count), X - 20, 100)
        sheet.rail(d["S"], "avdd"); sheet.wire(d["B"], d["S"])
        sheet.wire(d["G"], (X - 60, 100), (X - 60, 0))
        gate_taps.append((X - 60, 0))
        sheet.text(f"MD{index}: {count} units,\n{group}", X - 20, -120 if index != 2 else -170)
        if drain == "ibdac":
            sheet.wire(d["D"], (X, 350))
            bottom_taps.append((X, 350))
    mrb = sheet.fet("MRB", "nfet_01v8_lvt", "W=0.42 L=1", -520, 200)
    mrc1 = sheet.fet("MRC1", "nfet_01v8_lvt", "W=0.42 L=1", -720, 200)
    mrc2 = sheet.fet("MRC2", "nfet_01v8_lvt", "W=0.42 L=1", -720, 290)
    for device, gate in ((mrb, "rngb1"), (mrc1, "rngb0"), (mrc2, "rngb1")):
        sheet.label(device["B"], "vss", 1)
        sheet.wire(device["G"], (device["G"][0] - 20, device["G"][1]))
        sheet.label((device["G"][0] - 20, device["G"][1]), gate)
    sheet.wire((-500, 130), (-500, 150), mrb["D"])
    sheet.wire(mrb["S"], (-500, 350))
    sheet.wire((-700, 130), (-700, 150), mrc1["D"])
    sheet.wire(mrc1["S"], (-700, 245), mrc2["D"])
    sheet.wire(mrc2["S"], (-700, 350))
    bottom_taps += [(-500, 350), (-700, 350)]
    sheet.line(bottom_taps)
    sheet.label((-880, 350), "ibdac")

    sheet.wire(p_ibdac, (PX + 60, 350))
    sheet.label((PX + 60, 350), "ibdac", 1)
    sheet.wire_name((-500, 150), "rangeb")
    sheet.wire_name((-700, 150), "rangec")
    sheet.wire_name((-700, 245), "rangem")
    sheet.text("MRB: on at x3 and x1\nMRC1, MRC2: on at x1", -1000, 170)

    # OUTPUT COPIES: one row per copy, one column per bit
    trunk_taps = []
    iosc_taps = []
    for row, (prefix, output, enable, bitline) in enumerate(COPIES):
        top = DYR * row
        P = prefix.upper()
        join = f"{prefix}j"
        gate_line = gate_taps if row == 0 else [(XT, top)]
        trunk_taps.append((XT, top))
        join_taps = []
        for k in range(BITS):
            X = XA + DXB * k
            node = f"{prefix}b{k}"
            b = sheet.fet(f"M{P}B{k}", "pfet_01v8", unit(2 ** k), X - 20, top + 100)
            sheet.rail(b["S"], "avdd"); sheet.wire(b["B"], b["S"])
            sheet.wire(b["G"], (X - 60, top + 100), (X - 60, top))
            gate_line.append((X - 60, top))
            s = sheet.fet(f"M{P}S{k}", "pfet_01v8", SWITCH, X - 20, top + 190)
            sheet.label(s["B"], "avdd", 1)
            sheet.wire(s["G"], (X - 60, top + 190))
            sheet.label((X - 60, top + 190), f"{bitline}{k}")
            sheet.wire(b["D"], (X, top + 145), s["S"])
            c = sheet.cap(f"C{P}B{k}", "1f", X + 120, top + 145, rot=3)
            sheet.wire((X, top + 145), c["p"])
            sheet.rail(c["m"], "vss")
            sheet.wire(s["D"], (X, top + 250))
            join_taps.append((X, top + 250))
            sheet.wire_name((X + 20, top + 145), node)
        if row > 0:
            sheet.line(gate_line)
        e = sheet.fet(f"M{P}E", "pfet_01v8", SWITCH, XE - 20, top + 280)
        sheet.label(e["B"], "avdd", 1)
        sheet.wire(e["G"], (XE - 60, top + 280))
        if enable == "vss":
            sheet.rail((XE - 60, top + 280), "vss")
        else:
            sheet.label((XE - 60, top + 280), enable)
        cj = sheet.cap(f"C{P}J", "3f", XE - 140, top + 310)
        sheet.rail(cj["m"], "vss")
        join_taps += [(XE - 140, top + 250), e["S"]]
        sheet.line(join_taps)
        sheet.wire((XE - 140, top + 250), cj["p"])
        sheet.wire_name((XA + 60, top + 250), join)
        out = (XE, top + 330)
        sheet.wire(e["D"], out)
        if output == "iosc":
            sheet.wire(out, (XO, top + 330))
            iosc_taps.append((XO, top + 330))
        else:
            sheet.wire(out, outputs[output])
        sheet.text(f"{P}: to {output}, M{P}E {ENABLE_NOTE[enable]}", XE + 40, top + 200)
    sheet.line(gate_taps)
    sheet.wire_name((-480, 0), "pgate")
    sheet.line(trunk_taps)
    sheet.line(iosc_taps + [(XO, outputs["iosc"][1])])
    sheet.wire((XO, outputs["iosc"][1]), outputs["iosc"])
    for k in range(BITS):
        sheet.text(f"bit {k}\nM..B{k}: {2 ** k} unit{'s' if k else ''}", XA + DXB * k - 40, -100)
    sheet.text("M..Sk: bit switches, off hard with the gate at dvdd (0.42/0.15)\n"
               "C..Bk: bit nodes 1f, C..J: join nodes 3f", XA + 60, DYR * len(COPIES) + 20)

    driver(sheet)

    # WIRE LOADS
    gate = sheet.cap("CGATE", "100f", -200, 60)
    sheet.wire((-200, 0), gate["p"]); sheet.rail(gate["m"], "vss")
    crb = sheet.cap("CRB", "2f", -370, 150, rot=3)
    sheet.wire((-500, 150), crb["p"]); sheet.rail(crb["m"], "vss")
    crc = sheet.cap("CRC", "2f", -570, 150, rot=3)
    sheet.wire((-700, 150), crc["p"]); sheet.rail(crc["m"], "vss")
    crm = sheet.cap("CRM", "1f", -570, 245, rot=3)
    sheet.wire((-700, 245), crm["p"]); sheet.rail(crm["m"], "vss")
    sheet.text("CGATE: gate line across the array\nCRB, CRC, CRM: range nodes", -1000, 420 - 30)
    return sheet


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "xschem/ligaf_dac.sch"
    draw().write(target)
