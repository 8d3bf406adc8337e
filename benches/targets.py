#!/usr/bin/env python3
"""Typical code and race target of each setting, from the transistors at one corner.

For each setting the filter's cutoff is read at three codes and the code that
puts it on the setting is interpolated on a log-log line. The oscillator's
first and steady periods at the two codes around it give the time of the M-th
edge, and so the clock cycles N_target of the race. The RTL's constants are set
from a typical-corner run of this bench (make targets).
"""
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.lib import calibrate, circuit  # noqa: E402
from model import search  # noqa: E402
from benches.lib.ngspice import NgspiceError  # noqa: E402

CODES = (80, 100, 125)


def main():
    env = circuit.environment()
    constants = search.read_constants()

    for fsel in search.FREQUENCIES:
        with calibrate.open_simulator(env, fsel, f"targets_{fsel}") as simulator:
            cutoffs = []
            for code in CODES:
                freq, gain = calibrate.filter_response(simulator, code, fsel)
                cutoffs.append(calibrate.cutoff_and_ripple(freq, gain)[0])
            slope, offset = np.polyfit(np.log(CODES), np.log(cutoffs), 1)
            target_code = math.exp((math.log(fsel) - offset) / slope)

            low, high = math.floor(target_code), math.floor(target_code) + 1
            edges = constants.edges[search.setting_of(fsel)]
            arrival = []
            for code in (low, high):
                steady, first = calibrate.oscillator_periods(simulator, fsel, code)
                arrival.append(first + (edges - 1) * steady)
            weight = target_code - low
            mth_edge = (1 - weight) * arrival[0] + weight * arrival[1]

            print(f"{fsel} Hz: cutoffs {', '.join(f'{f:.2f}' for f in cutoffs)} Hz at codes {CODES}")
            print(f"typical_code_{fsel} = {target_code:.2f}")
            print(f"target_cycles_{fsel} = {mth_edge / search.CLOCK_S:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (circuit.BenchError, NgspiceError, ValueError) as error:
        print(f"targets failed: {error}", file=sys.stderr)
        sys.exit(1)
