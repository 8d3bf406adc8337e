from typing import NamedTuple

import numpy as np
from scipy import optimize


class Section(NamedTuple):
    """One single-transistor biquad, a side, in differential mode.

    Capacitances are differential-mode values a side: c_x is the charge at X
    for a unit differential step at X (ground, floating and bridge parts),
    c_xo the charge at X for a unit step at the output, and so on.
    """
    gm1: float    # pair, from the output into X, S
    gm1_in: float  # pair, from the input into X
    gm2: float    # follower
    g_x: float    # drain conductance at X (pair and load drains)
    g_out: float  # drain conductance at the output (follower drain, sink stack)
    c_x: float
    c_xo: float
    c_ox: float
    c_out: float
    c_xi: float   # X to the input, the pair's drain to gate in the main
    c_oi: float
    i_pair: float      # pair device current, A
    i_follower: float  # follower current
    noise_x: float     # white current noise density at X, a side, A^2/Hz
    noise_out: float   # at the output


def matrix(section, s):
    """Nodal admittance of X and the output for differential currents, and the input's column."""
    s = np.asarray(s, dtype=complex)
    y11 = section.g_x + s * section.c_x
    y12 = section.gm1 - s * section.c_xo
    y21 = -(section.gm2 + s * section.c_ox)
    y22 = section.gm2 + section.g_out + s * section.c_out
    return y11, y12, y21, y22


def response(section, freq):
    """Output over input of one section: the drain-conductance and bridge terms included."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    y11, y12, y21, y22 = matrix(section, s)
    into_x = section.gm1_in + s * section.c_xi
    into_out = s * section.c_oi
    return (y11 * into_out - y21 * into_x) / (y11 * y22 - y12 * y21)


def ideal(section):
    """The same section with no drain conductance."""
    return section._replace(g_x=0.0, g_out=0.0)


def natural(section):
    """Natural frequency and Q of the second-order denominator, bridge terms left out."""
    a2 = section.c_x * section.c_out
    a1 = section.c_x * (section.gm2 + section.g_out) + section.c_out * section.g_x
    a0 = section.g_x * (section.gm2 + section.g_out) + section.gm1 * section.gm2
    w0 = np.sqrt(a0 / a2)
    return w0 / (2 * np.pi), np.sqrt(a0 * a2) / a1


def cascade(sections, freq):
    gain = np.ones(np.shape(freq), dtype=complex)
    for section in sections:
        gain = gain * response(section, freq)
    return gain


def cutoff(sections, fsel):
    """The -3 dB point below the passband peak, on the last fall, as the transistor bench reads it."""
    freq = np.geomspace(fsel / 100, fsel * 30, 2000)
    level = 20 * np.log10(np.abs(cascade(sections, freq)))
    target = level.max() - 3
    below = np.flatnonzero((level[:-1] >= target) & (level[1:] < target))
    if below.size == 0:
        raise ValueError("the model's response never falls 3 dB below its peak")
    i = below[-1]

    def excess(log_f):
        return 20 * np.log10(abs(cascade(sections, np.exp(log_f)))) - target
    return float(np.exp(optimize.brentq(excess, np.log(freq[i]), np.log(freq[i + 1]), xtol=1e-9)))


def ripple_db(sections, fc):
    edge = fc / 1.0931
    freq = np.geomspace(edge / 100, edge, 1000)
    level = 20 * np.log10(np.abs(cascade(sections, freq)))
    return float(level.max() - level.min())
