#!/usr/bin/env python3
"""Filter power at the calibrated code with the oscillator off, from a transient."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.lib import blocks, calibrate, circuit, measure, netlist  # noqa: E402
from benches.lib.ngspice import NgspiceError  # noqa: E402

SETTLE_S = 10e-3
AVERAGE_S = 10e-3


def main():
    env = circuit.environment()
    fsel = circuit.setting(env["fsel"])
    vdd, dvdd = float(env["vdd"]), float(env["dvdd"])

    with calibrate.open_simulator(env, fsel, "power") as simulator:
        _, result = blocks.model_search(simulator, netlist.read(env["netlist"]), fsel, float(env["dvdd"]))
        simulator.alter("code", result.code)
        simulator.alter("trial", result.code)
        simulator.alter("en", 0)
        simulator.alter("run", 0)
        simulator.reset()

        # iref is drawn from avdd, so the avdd current holds it
        simulator.command(f"tran 50u {SETTLE_S + AVERAGE_S:g} 0 50u")
        wave = simulator.vectors("-i(vavdd)", "-i(vdvdd)")
        t = wave["time"]
        analog = measure.power_nw(t, wave["-i(vavdd)"], vdd, SETTLE_S)
        logic = measure.power_nw(t, wave["-i(vdvdd)"], dvdd, SETTLE_S)
        print(f"code = {result.code}")
        print(f"avdd_nw = {analog:.3f}")
        print(f"dvdd_nw = {logic:.3f}")
        print(f"power_nw = {analog + logic:.3f}")


if __name__ == "__main__":
    try:
        main()
        print(f"cpu_s = {circuit.processor_seconds():.1f}")
    except (circuit.BenchError, blocks.BlockError, NgspiceError, ValueError) as error:
        print(f"power failed: {error}", file=sys.stderr)
        sys.exit(1)
