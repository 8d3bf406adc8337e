#!/usr/bin/env python3
"""Calibrated cutoff and ripple: the model's search on this run's blocks, then the transistor filter's .ac."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.lib import blocks, calibrate, circuit, measure, netlist  # noqa: E402
from benches.lib.ngspice import NgspiceError  # noqa: E402
from model import errors, section  # noqa: E402

# The reference is swept 25% either side, beyond the corners, so a search
# that ends on the typical code by accident shows as an error. Mismatch
# samples run at the nominal reference alone.
IREF = {"0.75n": "075", "1n": "100", "1.25n": "125"}
SAMPLE_IREF = ["1n"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--transistor-search", action="store_true",
                        help="also run the race search on the transistor oscillator and print its code")
    parser.add_argument("--fresh-trial", action="store_true",
                        help="rerun the transistor search's second trial in a fresh simulator and print the change")
    args = parser.parse_args()
    env = circuit.environment()
    fsel = circuit.setting(env["fsel"])
    cells = netlist.read(env["netlist"])

    with calibrate.open_simulator(env, fsel) as simulator:
        for iref in SAMPLE_IREF if env["seed"] else IREF:
            simulator.alter("iref", iref)
            simulator.probe.verdicts.clear()
            oscillator, result = blocks.model_search(simulator, cells, fsel, float(env["dvdd"]))
            if result.err:
                print(f"iref {iref}: the model's search saw no edge in its first step")
            freq, gain = calibrate.filter_response(simulator, result.code, fsel)
            fc, ripple = calibrate.cutoff_and_ripple(freq, gain)
            np.savetxt(Path(env["dir"]) / f"response_{IREF[iref]}.txt", np.column_stack([freq, gain]),
                       header="frequency_hz differential_gain")

            sections = blocks.filter_sections(simulator, cells, result.code)
            fc_model = section.cutoff(sections, fsel)
            print(f"iref {iref}: model's code {result.code}, cutoff {fc:.2f} Hz, model's {fc_model:.2f} Hz")
            print(f"code = {result.code}")
            print(f"fc_err_pct = {measure.fc_err_pct(fc, fsel):.3f}")
            print(f"ripple_db = {ripple:.3f}")
            print(f"model_err_pct = {100 * (fc_model / fc - 1):.3f}")
            print(f"flip_mv = {simulator.probe.worst_flip_mv():.3f}")

            if not env["seed"]:
                suffix = IREF[iref]
                terms, _ = errors.terms(oscillator, sections, result, fsel, blocks.filter_current(simulator, cells))
                for name, value in terms.items():
                    print(f"term_{name}_{suffix} = {value:.4f}")
                print(f"model_fc_err_pct_{suffix} = {measure.fc_err_pct(fc_model, fsel):.3f}")

            if args.transistor_search:
                simulator.probe.verdicts.clear()
                trials = []
                found = calibrate.calibrate(simulator, fsel, trials=trials)
                print(f"transistor_flip_mv = {simulator.probe.worst_flip_mv():.3f}")
                print(f"transistor_code = {found.code}")
                print(f"search_code_diff = {abs(found.code - result.code)}")
                freq, gain = calibrate.filter_response(simulator, found.code, fsel)
                print(f"transistor_fc_err_pct = {measure.fc_err_pct(measure.cutoff(freq, gain), fsel):.3f}")
                if args.fresh_trial:
                    fresh_trial(env, fsel, iref, trials[1])


def fresh_trial(env, fsel, iref, record):
    """One trial of the search again, in a simulator that has run nothing before it."""
    trial, expected, (steady, first) = record
    with calibrate.open_simulator(env, fsel, "fresh") as fresh:
        fresh.alter("iref", iref)
        again_steady, again_first = calibrate.oscillator_periods(fresh, fsel, trial, expected)
    print(f"trial {trial} fresh: steady {again_steady * 1e6:.2f} us, first {again_first * 1e6:.2f} us")
    print(f"fresh_trial = {trial}")
    print(f"fresh_steady_change_pct = {100 * abs(again_steady / steady - 1):.4f}")
    print(f"fresh_first_change_pct = {100 * abs(again_first / first - 1):.4f}")


if __name__ == "__main__":
    try:
        main()
        print(f"cpu_s = {circuit.processor_seconds():.1f}")
    except (circuit.BenchError, blocks.BlockError, NgspiceError, ValueError, ArithmeticError) as error:
        print(f"calibrated failed: {error}", file=sys.stderr)
        sys.exit(1)
