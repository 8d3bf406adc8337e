#!/usr/bin/env python3
"""The model alone on this corner's blocks: dynamic range, calibration time and the spread before calibration."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.lib import blocks, calibrate, circuit, measure, netlist  # noqa: E402
from benches.lib.ngspice import NgspiceError  # noqa: E402
from model import distortion, noise, search, section  # noqa: E402

NOISE_BAND = (1, 10000)    # Hz, as the noise row
THD_LIMIT_PCT = 1.0
THD_OVER_FSEL = 1 / 3       # the thd row's 50 Hz at the 150 Hz setting
SYNC_CYCLES = 4            # cal_en pin to the search's first edge (synchroniser and start)
BLOCKS = {"bias": ("ligaf_bias", "xligaf.xbias"), "dac": ("ligaf_dac", "xligaf.xdac"),
          "s1": ("ligaf_s1", "xligaf.xfilter.xs1"), "s2": ("ligaf_s2", "xligaf.xfilter.xs2"),
          "cmfb1": ("ligaf_cmfb", "xligaf.xfilter.xcm1"), "cmfb2": ("ligaf_cmfb", "xligaf.xfilter.xcm2"),
          "osc": ("ligaf_osc", "xligaf.xosc"), "compa": ("ligaf_comp", "xligaf.xcompa"),
          "compb": ("ligaf_comp", "xligaf.xcompb"), "lvlupa": ("ligaf_lvlup", "xligaf.xlvlupa"),
          "lvlupb": ("ligaf_lvlup", "xligaf.xlvlupb")}


def supply_by_block(simulator, cells, vdd):
    """Power from avdd of each block at the operating point, from its devices' currents on avdd."""
    found = {}
    for name, (cell, path) in BLOCKS.items():
        devices = [e for e in cells[cell] if e.kind in ("nfet", "pfet") and "avdd" in (e.nodes[0], e.nodes[2])]
        currents = simulator.values([f"{netlist.mosfet(path, e)}[id]" for e in devices]) if devices else []
        found[name] = vdd * sum(abs(current) for current in currents)
    return found


def main():
    env = circuit.environment()
    fsel = circuit.setting(env["fsel"])
    cells = netlist.read(env["netlist"])
    typical = search.read_constants().typical_code[search.setting_of(fsel)]

    with calibrate.open_simulator(env, fsel, "model") as simulator:
        sections = blocks.filter_sections(simulator, cells, typical)
        for name, power in supply_by_block(simulator, cells, float(env["vdd"])).items():
            print(f"power_{name}_nw = {1e9 * power:.3f}")
        fc = section.cutoff(sections, fsel)
        print(f"fc_typical_err_pct = {measure.fc_err_pct(fc, fsel):.3f}")
        for k, part in enumerate(sections, 1):
            f0, q = section.natural(part)
            print(f"s{k}_f0_hz = {f0:.3f}")
            print(f"s{k}_q = {q:.4f}")

        noise_uvrms = noise.input_referred_uvrms(sections, *NOISE_BAND)
        fin = fsel * THD_OVER_FSEL
        peak = distortion.amplitude_at(sections, THD_LIMIT_PCT, fin)
        print(f"noise_model_uvrms = {noise_uvrms:.2f}")
        print(f"thd_15mv_model_pct = {distortion.thd_pct(sections, 0.015, fin):.4f}")
        print(f"vin_1pct_mvpk = {1e3 * peak:.2f}")
        print(f"dr_db = {20 * math.log10(peak / math.sqrt(2) / (noise_uvrms * 1e-6)):.2f}")

        oscillator, result = blocks.model_search(simulator, cells, fsel, float(env["dvdd"]))
        print(f"code = {result.code}")
        print(f"cal_err = {int(result.err)}")
        print(f"cal_time_ms = {1e3 * (result.time_s + SYNC_CYCLES * search.CLOCK_S):.2f}")
        print(f"osc_threshold_v = {oscillator.threshold:.4f}")
        print(f"osc_c_pf = {oscillator.c_osc * 1e12:.4f}")
        print(f"osc_delay_us = {oscillator.delay_s * 1e6:.3f}")
        print(f"osc_reset_us = {oscillator.reset_s * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
        print(f"cpu_s = {circuit.processor_seconds():.1f}")
    except (circuit.BenchError, blocks.BlockError, NgspiceError, ValueError, RuntimeError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
