import numpy as np

# -3 dB point of the fourth-order 0.5 dB Chebyshev over its ripple edge, cosh(acosh(1/eps)/4)
RIPPLE_EDGE_RATIO = 1.0931


# INPUT CHECKS
def _array(values, name, minimum=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a numeric array") from error
    if array.ndim != 1 or array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} samples, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} has non-finite samples")
    return array


def _magnitude(values, name, minimum=2):
    try:
        array = np.abs(np.asarray(values, dtype=complex))
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a numeric array") from error
    if array.ndim != 1 or array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} samples, got shape {array.shape}")
    if not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise ValueError(f"{name} has zero or non-finite samples")
    return array


def _scalar(value, name, positive=True):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number") from error
    if not np.isfinite(number) or (positive and number <= 0):
        raise ValueError(f"{name} must be finite{' and positive' if positive else ''}, got {value!r}")
    return number


def _axis(values, name, minimum=2):
    array = _array(values, name, minimum)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def _pair(x, y, x_name, y_name, minimum=2, magnitude=False):
    x = _axis(x, x_name, minimum)
    y = _magnitude(y, y_name, minimum) if magnitude else _array(y, y_name, minimum)
    if x.size != y.size:
        raise ValueError(f"{x_name} has {x.size} samples and {y_name} {y.size}")
    return x, y


def _log_interp(x, xp, yp):
    return np.interp(np.log(x), np.log(xp), yp)


# FREQUENCY RESPONSE
def cutoff(freq, gain):
    """Frequency at which the gain has fallen 3 dB below its passband peak, on the last fall."""
    freq, magnitude = _pair(freq, gain, "freq", "gain", minimum=3, magnitude=True)
    if freq[0] <= 0:
        raise ValueError("freq must be positive")
    level = 20 * np.log10(magnitude)

    # The reference is the passband peak, 0.5 dB above the DC gain of an
    # even-order Chebyshev. That matches RIPPLE_EDGE_RATIO and the sections'
    # natural frequencies, whereas a DC reference would read 1.2% high.
    target = level.max() - 3

    above = level >= target
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if falls.size == 0:
        raise ValueError("the response never falls 3 dB below its peak")
    i = falls[-1]

    fraction = (target - level[i]) / (level[i + 1] - level[i])
    log_f = np.log(freq[i]) + fraction * (np.log(freq[i + 1]) - np.log(freq[i]))
    return float(np.exp(log_f))


def ripple_db(freq, gain, fc):
    """Peak-to-peak gain in dB from the lowest frequency up to the ripple edge, fc/1.0931."""
    freq, magnitude = _pair(freq, gain, "freq", "gain", minimum=2, magnitude=True)
    fc = _scalar(fc, "fc")
    edge = fc / RIPPLE_EDGE_RATIO
    if freq[0] <= 0:
        raise ValueError("freq must be positive")
    if not freq[0] < edge <= freq[-1]:
        raise ValueError(f"the sweep {freq[0]:g} to {freq[-1]:g} Hz does not cover the ripple edge {edge:g} Hz")

    level = 20 * np.log10(magnitude)
    inside = freq < edge
    if np.count_nonzero(inside) < 2:
        raise ValueError("fewer than two points below the ripple edge")
    band = np.append(level[inside], _log_interp(edge, freq, level))
    return float(band.max() - band.min())


def fc_err_pct(fc_measured, fc_set):
    return 100 * (_scalar(fc_measured, "fc_measured") / _scalar(fc_set, "fc_set") - 1)


# DISTORTION
def thd_pct(t, v, f0, harmonics=5, periods=4):
    """THD of the last whole periods of a transient, from its projections on k f0."""
    t, v = _pair(t, v, "t", "v", minimum=8)
    f0 = _scalar(f0, "f0")
    if int(harmonics) != harmonics or harmonics < 2:
        raise ValueError("harmonics must be an integer of at least 2")
    if int(periods) != periods or periods < 1:
        raise ValueError("periods must be a positive integer")

    span = periods / f0
    start = t[-1] - span
    if start < t[0]:
        raise ValueError(f"the record is {t[-1] - t[0]:g} s long, {periods} periods need {span:g} s")

    # Every harmonic needs a few raw samples a period, or the resampled record
    # would show interpolation rather than the circuit.
    raw = np.count_nonzero(t >= start)
    if raw < 4 * harmonics * periods:
        raise ValueError(f"{raw} samples in the last {periods} periods are too few for {harmonics} harmonics")

    count = periods * 512
    uniform = start + span * np.arange(count) / count
    sampled = np.interp(uniform, t, v)

    phase = 2 * np.pi * f0 * (uniform - start)
    amplitude = np.empty(harmonics)
    for k in range(1, harmonics + 1):
        cosine = 2 * np.mean(sampled * np.cos(k * phase))
        sine = 2 * np.mean(sampled * np.sin(k * phase))
        amplitude[k - 1] = np.hypot(cosine, sine)

    if amplitude[0] <= 1e-9 * np.max(np.abs(sampled)):
        raise ValueError("no fundamental at f0")
    return float(100 * np.sqrt(np.sum(amplitude[1:] ** 2)) / amplitude[0])


# NOISE
def noise_uvrms(freq, onoise_density, gain, f_lo, f_hi):
    """Output noise over f_lo..f_hi, referred through the DC gain, in uVrms."""
    freq, density = _pair(freq, onoise_density, "freq", "onoise_density", minimum=2)
    f_lo = _scalar(f_lo, "f_lo")
    f_hi = _scalar(f_hi, "f_hi")
    if np.any(density < 0):
        raise ValueError("onoise_density is negative")
    if not f_lo < f_hi:
        raise ValueError(f"f_lo {f_lo:g} Hz must lie below f_hi {f_hi:g} Hz")

    # A sweep end can differ from its nominal value by rounding, so a part in
    # 1e9 is allowed at either end.
    slack = 1e-9
    if f_lo < freq[0] * (1 - slack) or f_hi > freq[-1] * (1 + slack):
        raise ValueError(f"the sweep {freq[0]:g} to {freq[-1]:g} Hz does not cover {f_lo:g} to {f_hi:g} Hz")
    f_lo = max(f_lo, freq[0])
    f_hi = min(f_hi, freq[-1])

    dc_gain = _magnitude(np.atleast_1d(gain), "gain", minimum=1)[0]

    power = density**2
    log_power = np.log(np.maximum(power, np.finfo(float).tiny))
    ends = np.exp(_log_interp(np.array([f_lo, f_hi]), freq, log_power))
    inside = (freq > f_lo) & (freq < f_hi)
    grid = np.concatenate(([f_lo], freq[inside], [f_hi]))
    values = np.concatenate(([ends[0]], power[inside], [ends[1]]))
    return float(1e6 * np.sqrt(np.trapezoid(values, grid)) / dc_gain)


# POWER
def power_nw(t, current, vdd, t_from):
    """Mean supply power over t >= t_from, current positive into the circuit, in nW."""
    t, current = _pair(t, current, "t", "current", minimum=2)
    vdd = _scalar(vdd, "vdd")
    t_from = _scalar(t_from, "t_from", positive=False)
    if not t[0] <= t_from < t[-1]:
        raise ValueError(f"t_from {t_from:g} s lies outside the record {t[0]:g} to {t[-1]:g} s")

    inside = t > t_from
    times = np.concatenate(([t_from], t[inside]))
    values = np.concatenate(([np.interp(t_from, t, current)], current[inside]))
    mean = np.trapezoid(values, times) / (times[-1] - times[0])
    if mean < 0:
        raise ValueError(f"mean supply current {mean:g} A is negative, so the sign is probably flipped")
    return float(1e9 * mean * vdd)


# PERIODS
def crossings(t, v, level, rising=True):
    """Times at which v crosses level, by linear interpolation."""
    t, v = _pair(t, v, "t", "v", minimum=2)
    level = _scalar(level, "level", positive=False)
    if rising:
        found = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    else:
        found = np.flatnonzero((v[:-1] > level) & (v[1:] <= level))
    fraction = (level - v[found]) / (v[found + 1] - v[found])
    return t[found] + fraction * (t[found + 1] - t[found])


def steady_period(t, v, level, rising=True, count=4):
    """Mean of the last count periods."""
    edges = crossings(t, v, level, rising)
    if int(count) != count or count < 1:
        raise ValueError("count must be a positive integer")
    if edges.size < count + 1:
        raise ValueError(f"{edges.size} crossings of {level:g}, {count + 1} needed")
    return float((edges[-1] - edges[-1 - count]) / count)


def first_period(t, v, level, t_start, rising=True):
    """Time from t_start to the first crossing after it."""
    t_start = _scalar(t_start, "t_start", positive=False)
    edges = crossings(t, v, level, rising)
    later = edges[edges > t_start]
    if later.size == 0:
        raise ValueError(f"no crossing of {level:g} after {t_start:g} s")
    return float(later[0] - t_start)
