#!/usr/bin/env python3
"""Output noise of the calibrated filter over the row's band, divided by its passband gain."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.lib import blocks, calibrate, circuit, measure, netlist  # noqa: E402
from benches.lib.ngspice import NgspiceError  # noqa: E402


def spectrum_plot(simulator):
    """Name of the newest noise density plot; ngspice numbers plots per simulator."""
    names = [line.replace("Current", "", 1).split()[0] for line in simulator.command("setplot")
             if line.rstrip().endswith("(Noise Spectral Density Curves)")]
    if not names:
        raise circuit.BenchError("no noise density plot after the noise analysis")
    return names[0]


def main():
    env = circuit.environment()
    fsel = circuit.setting(env["fsel"])
    f_lo = float(os.environ["SIGNOFF_F_LO"])
    f_hi = float(os.environ["SIGNOFF_F_HI"])

    with calibrate.open_simulator(env, fsel, "noise") as simulator:
        _, result = blocks.model_search(simulator, netlist.read(env["netlist"]), fsel, float(env["dvdd"]))
        freq, gain = calibrate.filter_response(simulator, result.code, fsel)
        passband = float(gain[0])

        # the differential output against the plus input's source; the
        # density is output-referred, so the source's own gain does not enter
        simulator.command(f"noise v(outp,outn) vinp dec 20 {f_lo:g} {f_hi:g}")
        simulator.command(f"setplot {spectrum_plot(simulator)}")
        wave = simulator.vectors("onoise_spectrum")
        noise = measure.noise_uvrms(wave["frequency"], wave["onoise_spectrum"], passband, f_lo, f_hi)
        np.savetxt(Path(env["dir"]) / "noise_density.txt", np.column_stack([wave["frequency"], wave["onoise_spectrum"]]),
                   header="frequency_hz output_v_per_root_hz")
        print(f"code = {result.code}")
        print(f"passband_gain = {passband:.4f}")
        print(f"noise_uvrms = {noise:.2f}")


if __name__ == "__main__":
    try:
        main()
        print(f"cpu_s = {circuit.processor_seconds():.1f}")
    except (circuit.BenchError, blocks.BlockError, NgspiceError, ValueError, KeyError) as error:
        print(f"noise failed: {error}", file=sys.stderr)
        sys.exit(1)
