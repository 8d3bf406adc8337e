#!/usr/bin/env python3
"""Oscillator periods at the search's maximum step and at one four times finer."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.lib import calibrate, circuit  # noqa: E402
from model import search  # noqa: E402
from benches.lib.ngspice import NgspiceError  # noqa: E402


def main():
    env = circuit.environment()
    fsel = circuit.setting(env["fsel"])
    trial = search.read_constants().typical_code[search.setting_of(fsel)]

    periods = {}
    with calibrate.open_simulator(env, fsel, "period_step") as simulator:
        for steps in (calibrate.STEPS_PER_PERIOD, 4 * calibrate.STEPS_PER_PERIOD):
            found = calibrate.oscillator_periods(simulator, fsel, trial, steps=steps)
            periods[steps] = found
            print(f"{steps} steps a period: steady {found[0] * 1e6:.3f} us, first {found[1] * 1e6:.3f} us")

    coarse, fine = (periods[steps] for steps in (calibrate.STEPS_PER_PERIOD, 4 * calibrate.STEPS_PER_PERIOD))
    print(f"steady_us = {coarse[0] * 1e6:.3f}")
    print(f"steady_fine_us = {fine[0] * 1e6:.3f}")
    print(f"steady_change_pct = {100 * abs(coarse[0] / fine[0] - 1):.4f}")
    print(f"first_change_pct = {100 * abs(coarse[1] / fine[1] - 1):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (circuit.BenchError, NgspiceError, ValueError) as error:
        print(f"period_step failed: {error}", file=sys.stderr)
        sys.exit(1)
