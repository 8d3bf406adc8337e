#!/usr/bin/env python3
"""Each section's .ac in the whole filter, fitted to a biquad, against the model's section."""
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.lib import blocks, calibrate, circuit, netlist  # noqa: E402
from benches.lib.ngspice import NgspiceError  # noqa: E402
from model import search, section  # noqa: E402

NODES = {
    "in": "v(inp)-v(inn)",
    "mid": "v(xligaf.xfilter.midp)-v(xligaf.xfilter.midn)",
    "out": "v(outp)-v(outn)",
}


def fit(freq, gain):
    """Gain, natural frequency and Q of the biquad closest to a complex response."""
    def residual(p):
        k, f0, q = p
        s = 1j * freq / f0
        model = k / (s * s + s / q + 1)
        error = (gain - model) / np.abs(model)
        return np.concatenate([error.real, error.imag])
    start = [abs(gain[0]), freq[np.argmax(np.abs(gain))], 1.0]
    return optimize.least_squares(residual, start).x


def main():
    env = circuit.environment()
    fsel = circuit.setting(env["fsel"])
    code = search.read_constants().typical_code[search.setting_of(fsel)]
    cells = netlist.read(env["netlist"])

    with calibrate.open_simulator(env, fsel, "section_fit") as simulator:
        sections = blocks.filter_sections(simulator, cells, code)
        calibrate.filter_response(simulator, code, fsel)
        parts = [f"{part}({node})" for node in NODES.values() for part in ("real", "imag")]
        wave = simulator.vectors(*parts)

    freq = np.real(wave["frequency"])
    volts = {name: wave[f"real({node})"] + 1j * wave[f"imag({node})"] for name, node in NODES.items()}
    band = freq < 3 * fsel
    for name, part, into, out in (("s1", sections[0], "in", "mid"), ("s2", sections[1], "mid", "out")):
        _, f0, q = fit(freq[band], (volts[out] / volts[into])[band])
        _, f0_model, q_model = fit(freq[band], section.response(part, freq[band]))
        print(f"{name}_f0_hz = {f0:.3f}")
        print(f"{name}_q = {q:.4f}")
        print(f"{name}_f0_dev_pct = {100 * (f0_model / f0 - 1):.3f}")
        print(f"{name}_q_dev_pct = {100 * (q_model / q - 1):.3f}")
        print(f"{name}_gm1_over_i = {part.gm1 / part.i_pair:.2f}")
        print(f"{name}_gm2_over_i = {part.gm2 / part.i_follower:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (circuit.BenchError, blocks.BlockError, NgspiceError, ValueError, ArithmeticError) as error:
        print(f"section_fit failed: {error}", file=sys.stderr)
        sys.exit(1)
