"""ECG-like test record made here: P, Q, R, S and T waves as Gaussians, 72 beats a minute."""
import sys

import numpy as np

BEATS_PER_MINUTE = 72
R_PEAK_V = 2e-3          # differential
FIRST_R_S = 0.4

# wave: (offset from R in s, width sigma in s, height over R)
WAVES = {
    "P": (-0.20, 0.025, 0.15),
    "Q": (-0.025, 0.008, -0.12),
    "R": (0.0, 0.010, 1.0),
    "S": (0.030, 0.010, -0.25),
    "T": (0.30, 0.040, 0.30),
}


def record(duration_s, step_s):
    """Sample times and the differential input in volts."""
    t = np.arange(0, duration_s + step_s / 2, step_s)
    interval = 60 / BEATS_PER_MINUTE
    v = np.zeros_like(t)
    for beat in np.arange(FIRST_R_S, duration_s + interval, interval):
        for offset, width, height in WAVES.values():
            v += height * np.exp(-0.5 * ((t - beat - offset) / width) ** 2)
    return t, R_PEAK_V * v


if __name__ == "__main__":
    duration, step = (float(x) for x in sys.argv[1:3])
    for time, value in zip(*record(duration, step)):
        print(f"{time:.6e} {value:.6e}")
