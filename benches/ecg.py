#!/usr/bin/env python3
"""An ECG-like record through the transistor filter at the typical code, against an ideal Chebyshev at the cutoff of the same netlist."""
import sys
from pathlib import Path

import numpy as np
from scipy import signal

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import ecg_record  # noqa: E402
from benches.lib import calibrate, circuit, measure  # noqa: E402
from benches.lib.ngspice import NgspiceError, Simulator  # noqa: E402
from model import search  # noqa: E402

FSEL = 150
DURATION_S = 2.6
STEP_S = 100e-6
SETTLED_S = 0.8          # the first beat settles the filter and is left out
RIPPLE_DB = 0.5
ORDER = 4
WAVEFORM_FILE = "ecg_waveforms.txt"


def pwl(t, v):
    """A PWL source's points, eight to a continuation line."""
    pairs = [f"{a:.6e} {b:.6e}" for a, b in zip(t, v)]
    return "pwl(\n" + "\n".join("+ " + " ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)) + " )"


def ideal(t, v, fc, dc_gain, ripple_db=RIPPLE_DB):
    """The fourth-order Chebyshev whose -3 dB point is fc, at the filter's own DC gain."""
    epsilon = np.sqrt(10 ** (ripple_db / 10) - 1)
    edge = fc / np.cosh(np.arccosh(1 / epsilon) / ORDER)
    b, a = signal.cheby1(ORDER, ripple_db, 2 * np.pi * edge, analog=True)
    b = b * dc_gain / (b[-1] / a[-1])
    return signal.lsim((b, a), v, t)[1]


def main():
    env = circuit.environment()
    code = search.read_constants().typical_code[search.setting_of(FSEL)]
    t, v = ecg_record.record(DURATION_S, STEP_S)
    inputs = (f"dc 0 ac 0.5 {pwl(t, v / 2)}", f"dc 0 ac -0.5 {pwl(t, -v / 2)}")
    body = circuit.top_level(FSEL, code, inputs=inputs)
    path = circuit.write(env, "ecg.sp", circuit.deck(f"LIGAF ecg at {env['corner']}", env, body, []))

    with Simulator(path, env["dir"], seed=env["seed"] or 1) as simulator:
        freq, gain = calibrate.filter_response(simulator, code, FSEL)
        fc = measure.cutoff(freq, gain)
        dc_gain = float(gain[0])
        simulator.command(f"tran {STEP_S:g} {DURATION_S:g} 0 {STEP_S:g}")
        wave = simulator.vectors("v(outp)-v(outn)")

    out = np.interp(t, wave["time"], wave["v(outp)-v(outn)"])
    reference = ideal(t, v, fc, dc_gain)
    kept = t >= SETTLED_S
    difference = np.sqrt(np.mean((out[kept] - reference[kept]) ** 2))
    np.savetxt(Path(env["dir"]) / WAVEFORM_FILE, np.column_stack([t, v, out, reference]),
               header="time_s input_v filter_v ideal_v")
    print(f"code = {code}")
    print(f"fc_hz = {fc:.2f}")
    print(f"rms_diff_pct = {100 * difference / np.sqrt(np.mean(out[kept] ** 2)):.3f}")

    # The same against a Chebyshev with the filter's own ripple tells the
    # response's shape from the simulator's error.
    ripple = measure.ripple_db(freq, gain, fc)
    own = ideal(t, v, fc, dc_gain, ripple)
    print(f"ripple_db = {ripple:.3f}")
    print(f"rms_diff_own_ripple_pct = {100 * np.sqrt(np.mean((out[kept] - own[kept]) ** 2)) / np.sqrt(np.mean(out[kept] ** 2)):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (circuit.BenchError, NgspiceError, ValueError) as error:
        print(f"ecg failed: {error}", file=sys.stderr)
        sys.exit(1)
