#!/usr/bin/env python3
"""Calibrated cutoff and ripple: race search on the transistors, then the filter's .ac."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import calibrate, circuit, measure  # noqa: E402
from model.ngspice import NgspiceError  # noqa: E402

# The reference is swept 25% either side, beyond the corners, so a search
# that ends on the typical code by accident shows as an error. Mismatch
# samples run at the nominal reference alone, to keep CI near 30 minutes.
IREF = ["0.75n", "1n", "1.25n"]
SAMPLE_IREF = ["1n"]


def main():
    env = circuit.environment()
    fsel = circuit.setting(env["fsel"])

    with calibrate.open_simulator(env, fsel) as simulator:
        for iref in SAMPLE_IREF if env["seed"] else IREF:
            simulator.alter("iref", iref)
            result = calibrate.calibrate(simulator, fsel)
            if result.err:
                print(f"iref {iref}: the search saw no edge in its first step")
            freq, gain = calibrate.filter_response(simulator, result.code, fsel)
            fc, ripple = calibrate.cutoff_and_ripple(freq, gain)
            print(f"iref {iref}: code {result.code}, cutoff {fc:.2f} Hz")
            print(f"code = {result.code}")
            print(f"fc_err_pct = {measure.fc_err_pct(fc, fsel):.3f}")
            print(f"ripple_db = {ripple:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (circuit.BenchError, NgspiceError, ValueError) as error:
        print(f"calibrated failed: {error}", file=sys.stderr)
        sys.exit(1)
