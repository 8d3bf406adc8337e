#!/usr/bin/env python3
"""THD of the calibrated filter for a differential sine, from a transient."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.lib import blocks, calibrate, circuit, measure, netlist  # noqa: E402
from benches.lib.ngspice import NgspiceError  # noqa: E402

PERIODS = 7        # the first three settle, the last four are measured
STEPS_PER_PERIOD = 400


def main():
    env = circuit.environment()
    fsel = circuit.setting(env["fsel"])
    peak = float(os.environ["SIGNOFF_VIN_MVPK"]) * 1e-3
    fin = float(os.environ["SIGNOFF_FIN_HZ"])

    with calibrate.open_simulator(env, fsel, "thd") as simulator:
        _, result = blocks.model_search(simulator, netlist.read(env["netlist"]), fsel, float(env["dvdd"]))
        simulator.alter("code", result.code)
        simulator.alter("trial", result.code)
        simulator.alter("en", 0)
        simulator.alter("run", 0)

        # each input carries half the differential peak, in opposite phase
        simulator.alter("amp", f"{peak / 2:g}")
        simulator.alter("fin", f"{fin:g}")
        simulator.reset()
        step = 1 / fin / STEPS_PER_PERIOD
        simulator.command(f"tran {step:g} {PERIODS / fin:g} 0 {step:g}")
        wave = simulator.vectors("v(outp)-v(outn)")
        thd = measure.thd_pct(wave["time"], wave["v(outp)-v(outn)"], fin, periods=4)
        print(f"code = {result.code}")
        print(f"thd_pct = {thd:.4f}")


if __name__ == "__main__":
    try:
        main()
        print(f"cpu_s = {circuit.processor_seconds():.1f}")
    except (circuit.BenchError, blocks.BlockError, NgspiceError, ValueError, KeyError) as error:
        print(f"thd failed: {error}", file=sys.stderr)
        sys.exit(1)
