import numpy as np
from scipy import integrate, optimize


def _rates(sections, drive):
    """Right-hand side of the two sections, a side, in differential mode.

    The pair splits its tail as tanh of its input over 2 n UT, and each
    follower's current is exponential in its gate-source voltage over n UT.
    The two sides' followers then differ by sinh, and the even part of their
    current goes to the common mode, which the CMFB holds.
    """
    inverse = []
    for section in sections:
        capacitance = np.array([[section.c_x, -section.c_xo], [-section.c_ox, section.c_out]])
        inverse.append(np.linalg.inv(capacitance))

    def rates(t, state):
        out = np.empty_like(state)
        source = drive(t)
        for k, section in enumerate(sections):
            x, o = state[2 * k], state[2 * k + 1]
            tail = 2 * section.i_pair
            pair_slope = section.i_pair / section.gm1        # n UT of the pair
            follower_slope = section.i_follower / section.gm2
            into_x = -tail * np.tanh((o - source / 2) / (2 * pair_slope)) - section.g_x * x
            into_out = section.i_follower * np.sinh((x - o) / follower_slope) - section.g_out * o
            out[2 * k:2 * k + 2] = inverse[k] @ np.array([into_x, into_out])
            source = 2 * o
        return out
    return rates


def thd_pct(sections, amplitude, f0, periods=3, settle=3, harmonics=5):
    """THD of the differential output for a differential sine of peak amplitude at f0."""
    def drive(t):
        return amplitude * np.sin(2 * np.pi * f0 * t)

    end = (settle + periods) / f0
    solution = integrate.solve_ivp(_rates(sections, drive), (0, end), np.zeros(2 * len(sections)),
                                   method="Radau", rtol=1e-9, atol=1e-13, dense_output=True)
    if not solution.success:
        raise RuntimeError(f"the distortion model did not integrate: {solution.message}")
    t = settle / f0 + periods / f0 * np.arange(periods * 512) / (periods * 512)
    out = 2 * solution.sol(t)[-1]

    phase = 2 * np.pi * f0 * t
    amplitudes = [np.hypot(2 * np.mean(out * np.cos(k * phase)), 2 * np.mean(out * np.sin(k * phase)))
                  for k in range(1, harmonics + 1)]
    return float(100 * np.sqrt(np.sum(np.square(amplitudes[1:]))) / amplitudes[0])


def amplitude_at(sections, thd, f0, low=1e-3, high=0.3):
    """Input peak that gives a THD of thd percent."""
    def excess(log_amplitude):
        return np.log(thd_pct(sections, np.exp(log_amplitude), f0) / thd)
    return float(np.exp(optimize.brentq(excess, np.log(low), np.log(high), xtol=1e-3)))
