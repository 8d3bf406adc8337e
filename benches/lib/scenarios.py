from pathlib import Path

from benches.lib import blocks, calibrate, corners, netlist

SETTINGS = (50, 150, 300)
IREFS = (0.75e-9, 1e-9, 1.25e-9)


def model_periods(env):
    """The model's oscillator at every locked corner, setting and reference current.

    Each corner gets the header that signoff gave this run, moved to that
    corner, and the model's parameters come from its own blocks there.
    """
    base = Path(env["header"]).read_text()
    cells = netlist.read(env["netlist"])
    found = []
    for name, corner in corners.corners().items():
        header = Path(env["dir"]) / f"header_{name}.spice"
        header.write_text(corners.header(base, corner))
        dvdd = float(corner["params"]["dvdd"])
        at_corner = dict(env, header=str(header), corner=name)
        for fsel in SETTINGS:
            with calibrate.open_simulator(at_corner, fsel, f"oscillator_{name}_{fsel}") as simulator:
                for iref in IREFS:
                    simulator.alter("iref", f"{iref:g}")
                    oscillator = blocks.oscillator(simulator, cells, fsel, dvdd)
                    found.append({"fsel": fsel, "corner": name, "iref": iref, "period": oscillator.periods})
    return found
