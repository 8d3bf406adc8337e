"""Block measurements in the whole-IP simulator that give the model its parameters.

Every figure comes from the same simulator, so from the same corner, netlist
and mismatch sample as the transistor filter that the bench then simulates.
"""
import numpy as np

from benches.lib import calibrate, circuit, measure, netlist
from model import search
from model.oscillator import BITS, Dac, Oscillator
from model import noise
from model.section import Section

TERMINALS = "dgsb"
DEVICE_FIGURES = ["id", "gm", "gds", "gmbs", "vds", "capbd", "capbs", "gbd", "gbs"] + [f"c{a}{b}" for a in TERMINALS for b in TERMINALS]

SECTIONS = {"ligaf_s1": "xligaf.xfilter.xs1", "ligaf_s2": "xligaf.xfilter.xs2"}
CMFB = {"ligaf_s1": "xligaf.xfilter.xcm1", "ligaf_s2": "xligaf.xfilter.xcm2"}
OSC = "xligaf.xosc"
COMPS = {"rampa": "xligaf.xcompa", "rampb": "xligaf.xcompb"}   # each bank's comparator
DAC = "xligaf.xdac"
# The bank that ramps, since the other is held at zero across it.
ACROSS = "v(xligaf.rampa)+v(xligaf.rampb)-2*v(xligaf.xosc.bot)"
THRESHOLD = "v(xligaf.vth)-v(xligaf.xosc.bot)"
DECISION = "v(xligaf.firea)"   # bank A's comparator, which ends the first ramp
FLIP = "v(osc_out)"            # toggles once a ramp
SUPPLY = "v(dvdd)"
EVENT_STEPS = calibrate.STEPS_PER_PERIOD   # the search's resolution, which period_step holds within 0.02%


class BlockError(RuntimeError):
    pass


# OPERATING POINT
def operating_point(simulator, code, trial, oscillator_on):
    simulator.alter("code", code)
    simulator.alter("trial", trial)
    simulator.alter("en", 1 if oscillator_on else 0)
    simulator.alter("run", 0)
    simulator.reset()
    simulator.command("op")


def devices(simulator, path, elements):
    """Small-signal figures of the kit transistors among elements, by instance name."""
    fets = [element for element in elements if element.kind in ("nfet", "pfet")]
    names = [f"{netlist.mosfet(path, element)}[{figure}]" for element in fets for figure in DEVICE_FIGURES]
    values = iter(simulator.values(names))
    return {element.name: {figure: next(values) for figure in DEVICE_FIGURES} for element in fets}


def mims(simulator, path, elements):
    found = [element for element in elements if element.kind == "mim"]
    values = simulator.values([netlist.mim(path, element) for element in found])
    return {element.name: value for element, value in zip(found, values)}


# CAPACITANCE AT CHOSEN NETS
def capacitance(elements, figures, mim_values, nets):
    """Maxwell capacitance matrix of nets, every other net held at ac ground.

    Transistors bring their sixteen intrinsic capacitances and both junctions,
    capacitors and MIM capacitors their values.
    """
    index = {net: i for i, net in enumerate(nets)}
    matrix = np.zeros((len(nets), len(nets)))

    def add(a, b, value):
        if a in index:
            matrix[index[a], index[a]] += value
            if b in index:
                matrix[index[a], index[b]] -= value
        if b in index:
            matrix[index[b], index[b]] += value
            if a in index:
                matrix[index[b], index[a]] -= value

    for element in elements:
        if element.kind == "cap":
            add(*element.nodes, element.value)
        elif element.kind == "mim":
            add(*element.nodes, mim_values[element.name])
        elif element.kind in ("nfet", "pfet"):
            figure = figures[element.name]
            # BSIM4 gives the intrinsic capacitances in the frame of the
            # terminal that acts as the source, which the extraction may
            # have named the drain.
            reversed_mode = figure["vds"] < 0 if element.kind == "nfet" else figure["vds"] > 0
            frame = TERMINALS.translate(str.maketrans("ds", "sd")) if reversed_mode else TERMINALS
            for i, a in enumerate(frame):
                row = index.get(element.nodes[i])
                for j, b in enumerate(frame):
                    column = index.get(element.nodes[j])
                    if row is not None and (i == j or column is not None):
                        matrix[row, row if i == j else column] += figure[f"c{a}{b}"]
            add(element.nodes[0], element.nodes[3], figure["capbd"])
            add(element.nodes[2], element.nodes[3], figure["capbs"])
    return matrix


# SECTION
def _touching(elements, net):
    return [e for e in elements if e.kind in ("nfet", "pfet") and net in (e.nodes[0], e.nodes[2])]


def _stack_conductance(elements, figures, top):
    """Output conductance of a chain of common-gate units from top down to vss."""
    chain = []
    net, seen = top, set()
    while net != "vss":
        units = [e for e in elements if e.kind == "nfet" and e.nodes[1] == "ib" and e.name not in seen
                 and net in (e.nodes[0], e.nodes[2])]
        if not units:
            raise BlockError(f"the sink chain from {top} stops at {net}")
        lower = {e.nodes[2] if e.nodes[0] == net else e.nodes[0] for e in units}
        if len(lower) != 1:
            raise BlockError(f"the sink chain from {top} splits at {net}: {sorted(lower)}")
        seen.update(e.name for e in units)
        chain.append([figures[e.name] for e in units])
        net = lower.pop()

    # current 1 A up the chain; each unit has its gate and body at ac ground
    current, voltage = 1.0, 0.0
    for units in reversed(chain):
        gm = sum(u["gm"] + u["gmbs"] for u in units)
        gds = sum(u["gds"] for u in units)
        voltage = voltage + (current + gm * voltage) / gds
    return current / voltage


def section(simulator, cells, cell, bench_load=0.0):
    """Parameters of one section at the operating point in the simulator."""
    elements = cells[cell]
    path = SECTIONS[cell]
    figures = devices(simulator, path, elements)
    mim_values = mims(simulator, path, elements)
    nets = ["xp", "xn", "outp", "outn", "inp", "inn"]
    matrix = capacitance(elements, figures, mim_values, nets)
    xp, xn, op, on, ip, im = range(6)

    # the next stage's gates on the output
    load = bench_load
    if cell == "ligaf_s1":
        following = cells["ligaf_s2"]
        load += _gate_load(simulator, SECTIONS["ligaf_s2"], following, ("inp", "inn"))
    load += _gate_load(simulator, CMFB[cell], cells["ligaf_cmfb"], ("sp", "sn"))

    def mean(a, b):
        return (a + b) / 2

    c_x = mean(matrix[xp, xp] - matrix[xp, xn], matrix[xn, xn] - matrix[xn, xp])
    c_xo = -mean(matrix[xp, op] - matrix[xp, on], matrix[xn, on] - matrix[xn, op])
    c_ox = -mean(matrix[op, xp] - matrix[op, xn], matrix[on, xn] - matrix[on, xp])
    c_out = mean(matrix[op, op] - matrix[op, on], matrix[on, on] - matrix[on, op]) + load
    c_xi = -mean(matrix[xp, ip] - matrix[xp, im], matrix[xn, im] - matrix[xn, ip])
    c_oi = -mean(matrix[op, ip] - matrix[op, im], matrix[on, im] - matrix[on, ip])

    def role(gate, drain):
        found = [e for e in elements if e.kind == "nfet" and e.nodes[1] == gate and drain in (e.nodes[0], e.nodes[2])]
        if not found:
            raise BlockError(f"{cell}: no pair device from {gate} to {drain}")
        return found

    pairs = [role("inp", "xn"), role("outp", "xp"), role("inn", "xp"), role("outn", "xn")]
    i_pair = np.mean([sum(abs(figures[e.name]["id"]) for e in group) for group in pairs])
    gm1_in, gm1 = _pair(elements, figures, pairs)

    # the junctions count too: at 50 Hz X carries only about 60 pS of channel
    def conductance_at(net):
        channels = sum(figures[e.name]["gds"] for e in _touching(elements, net) if e.nodes[1] != net)
        junctions = sum(figures[e.name]["gbd" if e.nodes[0] == net else "gbs"] for e in _touching(elements, net))
        return channels + junctions
    g_x = mean(conductance_at("xp"), conductance_at("xn"))

    followers = {side: [e for e in elements if e.kind == "nfet" and e.nodes[1] == gate and side in (e.nodes[0], e.nodes[2])]
                 for side, gate in (("outp", "xp"), ("outn", "xn"))}
    if not all(followers.values()):
        raise BlockError(f"{cell}: no follower found")
    gm2 = mean(*(sum(figures[e.name]["gm"] for e in group) for group in followers.values()))
    i_follower = mean(*(sum(abs(figures[e.name]["id"]) for e in group) for group in followers.values()))
    g_out = mean(*(sum(figures[e.name]["gds"] for e in followers[side])
                   + _stack_conductance(elements, figures, side) for side in ("outp", "outn")))

    # every device on X, and the follower with its sink, carry their own shot noise
    noise_x = mean(*(sum(noise.shot(figures[e.name]["id"]) for e in _touching(elements, net) if e.nodes[1] != net)
                     for net in ("xp", "xn")))
    noise_out = 2 * noise.shot(i_follower)
    return Section(gm1=gm1, gm1_in=gm1_in, gm2=gm2, g_x=g_x, g_out=g_out, c_x=c_x, c_xo=c_xo, c_ox=c_ox, c_out=c_out,
                   c_xi=c_xi, c_oi=c_oi,
                   i_pair=i_pair, i_follower=i_follower, noise_x=noise_x, noise_out=noise_out)


def _pair(elements, figures, pairs):
    """Transconductance of the pair from the input and from the output, with its tails.

    Each tail carries an input device and a feedback device whose gates sit
    at two common modes (vcm and the section's own output), so the two share
    the tail unequally and the tail moves with the differential signal. With
    G = gm + gmbs + gds of a device and g_t the tail's own conductance,
    D = G_in + G_fb + g_t, the currents into X are
    gm_in (1 - (G_in - G_fb)/D) from the input and gm_fb (1 + (G_in - G_fb)/D)
    from the output. Equal devices give gm from both.
    """
    def total(group, figure):
        return sum(figures[e.name][figure] for e in group)

    paths = []
    for into, back in ((pairs[0], pairs[1]), (pairs[2], pairs[3])):
        tails = {_source(e) for e in into} | {_source(e) for e in back}
        if len(tails) != 1:
            raise BlockError(f"the pair devices {[e.name for e in into + back]} share no single tail: {sorted(tails)}")
        g_in, g_fb = (total(group, "gm") + total(group, "gmbs") + total(group, "gds") for group in (into, back))
        spread = (g_in - g_fb) / (g_in + g_fb + _stack_conductance(elements, figures, tails.pop()))
        paths.append((total(into, "gm") * (1 - spread), total(back, "gm") * (1 + spread)))
    return tuple(float(np.mean(values)) for values in zip(*paths))


def _source(device):
    """The pair device's terminal that is not on X."""
    return device.nodes[2] if device.nodes[0] in ("xp", "xn") else device.nodes[0]


def _gate_load(simulator, path, elements, gates):
    found = [e for e in elements if e.kind in ("nfet", "pfet") and e.nodes[1] in gates]
    if not found:
        raise BlockError(f"no gate on {gates} in {path}")
    values = simulator.values([f"{netlist.mosfet(path, e)}[cgg]" for e in found])
    return sum(values) / len(gates)


def filter_current(simulator, cells):
    """Current of the DAC's two filter copies on the sections' bias line, at the operating point."""
    elements = [e for e in cells["ligaf_s1"] if e.kind == "nfet" and e.nodes[1] == "ib" and "ib" in (e.nodes[0], e.nodes[2])]
    if not elements:
        raise BlockError("no reference diode on ib in ligaf_s1")
    return sum(abs(v) for v in simulator.values([f"{netlist.mosfet(SECTIONS['ligaf_s1'], e)}[id]" for e in elements]))


def filter_sections(simulator, cells, code):
    operating_point(simulator, code, code, oscillator_on=False)
    return [section(simulator, cells, "ligaf_s1"), section(simulator, cells, "ligaf_s2", circuit.LOAD_FARADS)]


# OSCILLATOR
def dac_bits(simulator, typical, dvdd):
    """Oscillator copy by bit, with the ramp held in reset, and the threshold at the typical code.

    The trial lines are set on their sources, which needs no reset between
    the operating points.
    """
    current = f"{netlist.mosfet(OSC, netlist.Element('xmen', 'nfet', (), 0))}[id]"
    operating_point(simulator, typical, typical, oscillator_on=True)
    threshold = simulator.values([THRESHOLD])[0]
    levels = []
    for trial in [0] + [1 << k for k in range(BITS)]:
        for k in range(BITS):
            simulator.command(f"alter vtrial{k} dc = {dvdd * (trial >> k & 1):g}")
        simulator.command("op")
        levels.append(simulator.values([current])[0])
    operating_point(simulator, typical, typical, oscillator_on=True)
    zero = levels[0]
    return Dac(zero, [level - zero for level in levels[1:]]), threshold


def ramp_capacitance(simulator, cells):
    """C_osc with every device and wire on a ramp and on the DAC's copy line behind the enable switch.

    Each bank carries the copy line while it ramps, and the period is the mean
    of one ramp on each, so the two banks' values are averaged.
    """
    banks = []
    for ramp, comp in COMPS.items():
        total = 0.0
        for cell, path, nets in (("ligaf_osc", OSC, (ramp, "feed", "iosc")), ("ligaf_comp", comp, ("inp",)),
                                 ("ligaf_dac", DAC, ("iosc",))):
            elements = [e for e in cells[cell] if set(e.nodes) & set(nets)]
            figures = devices(simulator, path, elements)
            matrix = capacitance(elements, figures, mims(simulator, path, elements), list(nets))
            total += matrix.sum()
        banks.append(total)
    return sum(banks) / len(banks)


def flips(t, output, supply):
    """Times at which osc_out toggles, either way."""
    half = supply / 2
    return np.sort(np.concatenate([measure.crossings(t, output, half), measure.crossings(t, output, half, rising=False)]))


def oscillator_events(simulator, trial, straight_ramp):
    """Comparator delay, and the rest of the steady and first periods, from the transistor oscillator.

    The delay runs from bank A's comparator decision to the flip of osc_out
    that ends the first ramp. The steady period is the mean of one ramp on
    each bank, so the two comparators' offsets average. The ramp is not
    straight near the threshold, where the comparator's input load grows, and
    the new bank ramps only once its reset opens after each flip. All of that
    is held in the reset time, the period less the straight ramp's C V / I and
    the delay.
    """
    simulator.alter("code", trial)
    simulator.alter("trial", trial)
    simulator.alter("en", 1)
    simulator.alter("run", 1)
    simulator.reset()
    step = min(straight_ramp / EVENT_STEPS, calibrate.LONGEST_STEP_S)
    stop = calibrate.RELEASE_S + 3.3 * straight_ramp
    wave, _ = simulator.oscillator_transient(step, stop, FLIP, SUPPLY, DECISION)
    t, output, decision = wave["time"], wave[FLIP], wave[DECISION]

    edges = flips(t, output, wave[SUPPLY][0])
    edges = edges[edges > calibrate.RELEASE_S]
    if edges.size < 3:
        raise BlockError(f"trial {trial}: {edges.size} flips of osc_out in {stop:g} s, three needed")
    # The level shifter trips near 0.3 V, before the comparator's slow output
    # reaches half its swing at the highest currents, so the decision is
    # taken where that output leaves its rail.
    decisions = measure.crossings(t, decision, decision.max() / 10)
    decisions = decisions[(decisions > calibrate.RELEASE_S) & (decisions < edges[0])]
    if decisions.size == 0:
        raise BlockError(f"trial {trial}: no comparator decision before the first flip")
    delay = edges[0] - decisions[-1]
    period = (edges[2] - edges[0]) / 2
    return delay, period - straight_ramp - delay, edges[0] - calibrate.RELEASE_S - straight_ramp - delay


def oscillator(simulator, cells, fsel, dvdd):
    typical = search.read_constants().typical_code[search.setting_of(fsel)]
    dac, threshold = dac_bits(simulator, typical, dvdd)
    c_osc = ramp_capacitance(simulator, cells)
    delay, reset, release = oscillator_events(simulator, typical, c_osc * threshold / dac.current(typical))
    return Oscillator(dac=dac, c_osc=c_osc, threshold=threshold, delay_s=delay, reset_s=reset, release_s=release)


def model_search(simulator, cells, fsel, dvdd):
    """The model's oscillator from this simulator's blocks, and the race search on it."""
    model = oscillator(simulator, cells, fsel, dvdd)
    return model, search.search(model.periods, fsel)
