"""Checks that an oscillator transient is physical before any period is taken from it.

Every check is judged only while osc_run is high, because its fall forces
osc_out low with no decision behind it.
"""
from pathlib import Path
from typing import NamedTuple

import numpy as np

from benches.lib import circuit, measure, netlist

FLIP_WINDOW_V = 10e-3    # ramping bank against the threshold at a flip
SLOPE_FRACTION = 0.5     # of I_osc / C_osc, below which a ramp has stalled
SLOPE_SLACK_V = 5e-3     # charge at the reset's opening and the ramp's bend near the threshold
RAIL_MARGIN_V = 0.3      # beyond either rail of ligaf_osc
MIM_F_PER_UM2 = 2.0e-15  # cap_mim_m3_1, typical

LEVEL = Path(__file__).resolve().parents[2] / "spice" / "ligaf.spice"
INSTANCE = "xligaf"      # the ligaf top in every bench
OSC_INSTANCE = "xosc"
SUPPLIES = {"avdd", "dvdd", "vss", "0"}

# vectors every check needs, as the benches name them
RUN = "v(osc_run)"
OUT = "v(osc_out)"
SUPPLY = "v(dvdd)"
RAMP_A = "v(xligaf.rampa)"
RAMP_B = "v(xligaf.rampb)"
BOT = "v(xligaf.xosc.bot)"
THRESHOLD = "v(xligaf.vth)"
RESET_A = "v(xligaf.xosc.reseta)"
RESET_B = "v(xligaf.xosc.resetb)"
DECISION_A = "v(xligaf.deca)"   # each bank's comparator decision, level-shifted to dvdd
DECISION_B = "v(xligaf.decb)"
CURRENT = f"{netlist.mosfet(f'{INSTANCE}.{OSC_INSTANCE}', netlist.Element('xmen', 'nfet', (), 0))}[id]"


class OscillatorCheckError(circuit.BenchError):
    pass


class Verdict(NamedTuple):
    flips: int             # flips judged
    flip_mv: float         # largest distance of a flip's ramping bank from the threshold
    slope_ratio: float     # lowest rise of a ramp against I_osc / C_osc over the same time
    lowest_v: float        # extremes of the saved nodes of ligaf_osc while running
    highest_v: float
    lowest_node: str
    highest_node: str


# NODES OF LIGAF_OSC
def _ports(text, name):
    for line in netlist._lines(text.lower()):
        words = line.split()
        if words[0] == ".subckt" and words[1] == name:
            return words[2:]
    raise OscillatorCheckError(f"no subcircuit {name}")


def node_vectors(netlist_path, level=LEVEL):
    """Vector names of every net of ligaf_osc inside the bench's ligaf top, supplies left out."""
    text = Path(level).read_text()
    top_ports = _ports(text, "ligaf")
    instance = [line.split()[1:-1] for line in netlist._lines(text.lower()) if line.split()[0] == OSC_INSTANCE]
    if len(instance) != 1:
        raise OscillatorCheckError(f"{level} has {len(instance)} instances {OSC_INSTANCE}, one expected")
    ports = _ports(Path(netlist_path).read_text(), "ligaf_osc")
    if len(ports) != len(instance[0]):
        raise OscillatorCheckError(f"{OSC_INSTANCE} has {len(instance[0])} nodes and ligaf_osc {len(ports)} ports")
    outer = dict(zip(ports, instance[0]))

    cells = netlist.read(netlist_path)
    nets = sorted({node for element in cells["ligaf_osc"] for node in element.nodes})
    vectors = {}
    for net in nets:
        parent = outer.get(net)
        if parent is None:
            vectors[net] = f"v({INSTANCE}.{OSC_INSTANCE}.{net})"
        elif parent not in SUPPLIES:
            vectors[net] = f"v({parent})" if parent in top_ports else f"v({INSTANCE}.{parent})"
    return vectors


def bank_capacitance(netlist_path):
    """Each bank's MIM capacitance from its units' drawn area, the mean of the two banks."""
    banks = {"rampa": 0.0, "rampb": 0.0}
    inside = False
    for line in netlist._lines(Path(netlist_path).read_text().lower()):
        words = line.split()
        if words[0] == ".subckt":
            inside = words[1] == "ligaf_osc"
            continue
        if words[0] == ".ends":
            inside = False
        if not inside or netlist.MIM not in words:
            continue
        nodes = set(words[1:3])
        sizes = dict(word.split("=", 1) for word in words if "=" in word)
        if nodes & set(banks) and "bot" in nodes:
            area = netlist.number(sizes["w"]) * netlist.number(sizes["l"]) * netlist.number(sizes.get("mf", "1"))
            banks[(nodes & set(banks)).pop()] += area * MIM_F_PER_UM2
    if not all(banks.values()):
        raise OscillatorCheckError(f"no MIM units between a ramp and bot in ligaf_osc: {banks}")
    return sum(banks.values()) / 2


# THE CHECKS
def judge(wave, c_osc, nodes=()):
    """Raise OscillatorCheckError on an unphysical transient, else return the figures of the checks.

    wave holds the vectors named above with its time under "time", and
    nodes names the vectors of ligaf_osc to hold within the rails.
    """
    for name in ["time", RUN, OUT, SUPPLY, RAMP_A, RAMP_B, BOT, THRESHOLD, RESET_A, RESET_B, DECISION_A, DECISION_B,
                 CURRENT, *nodes]:
        if name not in wave:
            raise OscillatorCheckError(f"the transient saved no {name}")
    t = measure._axis(wave["time"], "time")
    data = {name: measure._array(wave[name], name) for name in wave if name != "time"}
    if any(values.size != t.size for values in data.values()):
        raise OscillatorCheckError("the saved vectors differ in length")
    c_osc = measure._scalar(c_osc, "c_osc")

    half = data[SUPPLY][0] / 2
    running = data[RUN] > half
    if not running.any():
        raise OscillatorCheckError("osc_run never rises in the transient")
    across = {"A": data[RAMP_A] - data[BOT], "B": data[RAMP_B] - data[BOT]}
    threshold = data[THRESHOLD] - data[BOT]
    resets = {"A": data[RESET_A], "B": data[RESET_B]}
    decisions = {"A": data[DECISION_A], "B": data[DECISION_B]}
    high = data[OUT] > half

    flips, worst_flip, worst_slope = 0, 0.0, np.inf
    for start, stop in _runs(running):
        if start == 0:
            raise OscillatorCheckError("osc_run is high at the start, so no I_osc is seen before the release")
        current = abs(data[CURRENT][start - 1])
        if current <= 0:
            raise OscillatorCheckError(f"no copy current before the release at {t[start] * 1e6:.2f} us")
        slope = current / c_osc

        # samples at which osc_out differs from the sample before, within this run
        changes = [k for k in range(start + 1, stop) if high[k] != high[k - 1]]
        edges = [start] + changes
        for number, begin in enumerate(edges):
            bank = "B" if high[begin] else "A"
            end = edges[number + 1] if number + 1 < len(edges) else stop
            ramp_end = end - 1   # last sample before the next flip, or the last while running

            # the ramp starts where its bank's reset has opened
            opened = [k for k in range(begin, end) if resets[bank][k] < half]
            if not opened:
                if t[ramp_end] - t[begin] > 2 * threshold[begin] * c_osc / current:
                    raise OscillatorCheckError(
                        f"bank {bank}'s reset never opens in {1e6 * (t[ramp_end] - t[begin]):.1f} us "
                        f"after {1e6 * t[begin]:.2f} us")
                continue
            first = opened[0]
            elapsed = t[first:end] - t[first]
            rise = across[bank][first:end] - across[bank][first]
            needed = SLOPE_FRACTION * slope * elapsed
            short = needed - rise
            if short.max() > SLOPE_SLACK_V:
                k = first + int(np.argmax(short))
                raise OscillatorCheckError(
                    f"bank {bank} stalls: {1e3 * rise[k - first]:.1f} mV in {1e6 * elapsed[k - first]:.1f} us "
                    f"from {1e6 * t[first]:.2f} us, where half of I_osc / C_osc gives {1e3 * needed[k - first]:.1f} mV")
            late = elapsed > elapsed[-1] / 2
            if late.any() and elapsed[-1] > 0:
                worst_slope = min(worst_slope, float(np.min(rise[late] / (slope * elapsed[late]))))

            if end < stop:
                flips += 1
                distance = across[bank][ramp_end] - threshold[ramp_end]
                worst_flip = max(worst_flip, abs(distance))
                if abs(distance) > FLIP_WINDOW_V:
                    side = "below" if distance < 0 else "above"
                    raise OscillatorCheckError(
                        f"osc_out flips at {1e6 * t[end]:.2f} us with bank {bank} at {1e3 * across[bank][ramp_end]:.1f} mV, "
                        f"{1e3 * abs(distance):.1f} mV {side} the threshold of {1e3 * threshold[ramp_end]:.1f} mV")
                # the decision holds until the bank's reset closes, after the flip
                if max(decisions[bank][ramp_end], decisions[bank][end]) < half:
                    raise OscillatorCheckError(
                        f"osc_out flips at {1e6 * t[end]:.2f} us with no decision from bank {bank}'s comparator")

    lowest, highest = (np.inf, ""), (-np.inf, "")
    for name in nodes:
        values = data[name][running]
        lowest, highest = min(lowest, (values.min(), name)), max(highest, (values.max(), name))
        if values.min() < -RAIL_MARGIN_V or values.max() > data[SUPPLY][0] + RAIL_MARGIN_V:
            where = np.flatnonzero(running)[np.argmax(np.abs(values - np.clip(values, 0, data[SUPPLY][0])))]
            raise OscillatorCheckError(
                f"{name} reaches {data[name][where]:.3f} V at {1e6 * t[where]:.2f} us, outside the rails by more than "
                f"{RAIL_MARGIN_V} V")
    return Verdict(flips, 1e3 * worst_flip, float(worst_slope), float(lowest[0]), float(highest[0]), lowest[1], highest[1])


def _runs(running):
    """(first, past-last) sample index of each stretch with osc_run high."""
    edges = np.flatnonzero(np.diff(running.astype(int)))
    starts = list(edges[~running[edges]] + 1)
    stops = list(edges[running[edges]] + 1)
    if running[0]:
        starts.insert(0, 0)
    if running[-1]:
        stops.append(running.size)
    return list(zip(starts, stops))


class Probe:
    """What the checks need of one netlist, and the verdicts of the transients judged with it."""

    def __init__(self, netlist_path):
        self.nodes = node_vectors(netlist_path)
        self.c_osc = bank_capacitance(netlist_path)
        self.verdicts = []

    def vectors(self):
        named = [RUN, OUT, SUPPLY, RAMP_A, RAMP_B, BOT, THRESHOLD, RESET_A, RESET_B, DECISION_A, DECISION_B, CURRENT]
        return named + [name for name in self.nodes.values() if name not in named]

    def judge(self, wave):
        verdict = judge(wave, self.c_osc, list(self.nodes.values()))
        self.verdicts.append(verdict)
        return verdict

    def worst_flip_mv(self):
        if not self.verdicts:
            raise OscillatorCheckError("no oscillator transient was judged")
        return max(verdict.flip_mv for verdict in self.verdicts)


# TABLES FROM DECKS
def read_table(path):
    """A wrdata table written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.exists():
        raise OscillatorCheckError(f"{path} is missing")
    with open(path) as table:
        header = table.readline().split()
        try:
            data = np.loadtxt(table, ndmin=2)
        except ValueError as error:
            raise OscillatorCheckError(f"{path} does not parse") from error
    if data.shape[0] == 0 or data.shape[1] != len(header):
        raise OscillatorCheckError(f"{path} has {data.shape[1]} columns under {len(header)} names")
    return {name: data[:, i] for i, name in enumerate(header)}
