import numpy as np

from model.section import cascade, matrix

Q = 1.602176634e-19


def shot(current):
    """Drain current noise of a device in weak inversion, A^2/Hz."""
    return 2 * Q * abs(current)


def output_density(sections, freq):
    """Differential output noise density, V^2/Hz, from every section's current noise.

    Each side's X and output nodes carry their own devices' noise, so the
    differential injection at a node holds both sides' power.
    """
    freq = np.asarray(freq, dtype=float)
    total = np.zeros(freq.shape)
    for k, section in enumerate(sections):
        y11, y12, y21, y22 = matrix(section, 2j * np.pi * freq)
        det = y11 * y22 - y12 * y21
        from_x = np.abs(y21 / det) ** 2 * 2 * section.noise_x
        from_out = np.abs(y11 / det) ** 2 * 2 * section.noise_out
        after = np.abs(cascade(sections[k + 1:], freq)) ** 2
        total += (from_x + from_out) * after
    return total


def input_referred_uvrms(sections, f_lo, f_hi):
    """Output noise over f_lo..f_hi divided by the passband (DC) gain, in uVrms."""
    freq = np.geomspace(f_lo, f_hi, 4000)
    power = np.trapezoid(output_density(sections, freq), freq)
    gain = abs(cascade(sections, np.array([f_lo / 100]))[0])
    return float(1e6 * np.sqrt(power) / gain)
