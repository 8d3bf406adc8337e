import numpy as np
import pytest
from scipy import signal

from benches.lib import measure

EPSILON = np.sqrt(10 ** (0.5 / 10) - 1)  # 0.5 dB ripple


def chebyshev(fc, freq, ripple=0.5, order=4):
    """Analog Chebyshev whose gain is 3 dB below its peak at fc."""
    epsilon = np.sqrt(10 ** (ripple / 10) - 1)
    ratio = np.cosh(np.arccosh(np.sqrt(10**0.3 - 1) / epsilon) / order)
    b, a = signal.cheby1(order, ripple, 2 * np.pi * fc / ratio, analog=True)
    return signal.freqs(b, a, 2 * np.pi * freq)[1]


def butterworth(fc, freq, order=4):
    b, a = signal.butter(order, 2 * np.pi * fc / (10**0.3 - 1) ** (1 / (2 * order)), analog=True)
    return signal.freqs(b, a, 2 * np.pi * freq)[1]


def sweep(start=1, stop=1e4, per_decade=100):
    return np.logspace(np.log10(start), np.log10(stop), int(per_decade * np.log10(stop / start)) + 1)


# CUTOFF
def test_ripple_edge_ratio_is_the_half_power_point():
    assert measure.RIPPLE_EDGE_RATIO == pytest.approx(np.cosh(np.arccosh(1 / EPSILON) / 4), abs=1e-4)


@pytest.mark.parametrize("fc", [50, 150, 300])
def test_cutoff_of_ideal_chebyshev(fc):
    freq = sweep()
    assert measure.cutoff(freq, chebyshev(fc, freq)) == pytest.approx(fc, rel=1e-3)
    assert measure.cutoff(freq, np.abs(chebyshev(fc, freq))) == pytest.approx(fc, rel=1e-3)


def test_cutoff_ignores_absolute_gain():
    freq = sweep()
    assert measure.cutoff(freq, 7.5 * chebyshev(150, freq)) == pytest.approx(150, rel=1e-3)
    assert measure.cutoff(freq, 0.02 * chebyshev(150, freq)) == pytest.approx(150, rel=1e-3)


def test_cutoff_of_first_order_rc():
    freq = sweep(per_decade=200)
    corner = 100.0
    gain = 1 / (1 + 1j * freq / corner)
    assert measure.cutoff(freq, gain) == pytest.approx(corner * np.sqrt(10**0.3 - 1), rel=1e-4)


def test_cutoff_takes_the_last_fall():
    freq = sweep()
    gain = np.abs(chebyshev(150, freq))
    dip = np.exp(-(np.log(freq / 20) ** 2) / 0.01)
    dipped = gain * (1 - 0.5 * dip)  # -6 dB at 20 Hz, then back up
    assert 20 * np.log10(dipped.min()) < -3 - 0.5
    assert measure.cutoff(freq, dipped) == pytest.approx(150, rel=1e-3)


def test_cutoff_reference_is_the_peak_wherever_it_lies():
    freq = sweep(per_decade=200)
    rising = 10 ** (np.interp(np.log10(freq), [0, 2, 3, 4], [0, 6, -20, -40]) / 20)
    falling = 10 ** (np.interp(np.log10(freq), [0, 2, 3, 4], [6, 0, -26, -46]) / 20)
    assert measure.cutoff(freq, rising) == pytest.approx(100 * 10 ** (3 / 26), rel=1e-6)
    assert measure.cutoff(freq, falling) == pytest.approx(10, rel=1e-6)


def test_cutoff_needs_a_crossing():
    freq = sweep(stop=100)
    with pytest.raises(ValueError, match="never falls"):
        measure.cutoff(freq, chebyshev(150, freq))


@pytest.mark.parametrize(
    "freq, gain",
    [
        ([], []),
        ([1, 2], [1, 0.1]),
        ([1, 2, 3], [1, 0.5]),
        ([1, 3, 2, 4], [1, 1, 0.1, 0.01]),
        ([1, 2, 2, 4], [1, 1, 0.1, 0.01]),
        ([1, 2, 3, np.nan], [1, 1, 0.1, 0.01]),
        ([1, 2, 3, 4], [1, np.inf, 0.1, 0.01]),
        ([1, 2, 3, 4], [1, 0, 0.1, 0.01]),
        ([0, 2, 3, 4], [1, 1, 0.1, 0.01]),
        (["a", "b", "c"], [1, 1, 0.1]),
        (None, None),
        ([[1, 2], [3, 4]], [[1, 1], [0.1, 0.01]]),
    ],
)
def test_cutoff_refuses_garbled_input(freq, gain):
    with pytest.raises(ValueError):
        measure.cutoff(freq, gain)


# RIPPLE
def test_ripple_of_ideal_chebyshev():
    freq = sweep(per_decade=100)
    for fc in (50, 150, 300):
        assert measure.ripple_db(freq, chebyshev(fc, freq), fc) == pytest.approx(0.5, abs=0.01)


def test_ripple_with_measured_cutoff():
    freq = sweep(per_decade=100)
    gain = 3.0 * chebyshev(150, freq, ripple=1.0)
    fc = measure.cutoff(freq, gain)
    assert measure.ripple_db(freq, gain, fc) == pytest.approx(1.0, abs=0.01)


def test_ripple_band_ends_at_the_ripple_edge():
    freq = sweep(per_decade=200)
    expected = 10 * np.log10(1 + (10**0.3 - 1) / measure.RIPPLE_EDGE_RATIO**8)  # 1.73 dB
    assert measure.ripple_db(freq, butterworth(150, freq), 150) == pytest.approx(expected, abs=0.01)


def test_ripple_is_order_free():
    freq = np.array([1.0, 10, 20, 30, 40, 50, 200])
    up_then_down = np.array([1.0, 1.2, 1.0, 0.9, 1.0, 1.0, 0.1])
    down_then_up = np.array([1.0, 0.9, 1.0, 1.2, 1.0, 1.0, 0.1])
    expected = 20 * np.log10(1.2 / 0.9)
    assert measure.ripple_db(freq, up_then_down, 50 * measure.RIPPLE_EDGE_RATIO) == pytest.approx(expected)
    assert measure.ripple_db(freq, down_then_up, 50 * measure.RIPPLE_EDGE_RATIO) == pytest.approx(expected)


def test_ripple_refuses_a_short_sweep():
    with pytest.raises(ValueError, match="ripple edge"):
        measure.ripple_db(sweep(stop=100), np.ones_like(sweep(stop=100)), 150)
    with pytest.raises(ValueError, match="ripple edge"):
        measure.ripple_db(sweep(start=200), np.ones_like(sweep(start=200)), 150)
    for fc in (np.nan, -150, 0, None):
        with pytest.raises(ValueError):
            measure.ripple_db(sweep(), np.ones_like(sweep()), fc)


# CUTOFF ERROR
def test_fc_err_pct():
    assert measure.fc_err_pct(162, 150) == pytest.approx(8.0)
    assert measure.fc_err_pct(138, 150) == pytest.approx(-8.0)
    assert measure.fc_err_pct(150, 162) == pytest.approx(-7.4074, abs=1e-4)
    for bad in [(0, 150), (150, 0), (np.nan, 150), (150, None), ("fast", 150)]:
        with pytest.raises(ValueError):
            measure.fc_err_pct(*bad)


# THD
def tone(t, amplitudes, f0=50, phases=None, offset=0.0):
    phases = phases or [0.3 * k for k in range(len(amplitudes))]
    v = offset + np.zeros_like(t)
    for k, (amplitude, phase) in enumerate(zip(amplitudes, phases), start=1):
        v += amplitude * np.sin(2 * np.pi * k * f0 * t + phase)
    return v


def test_thd_of_one_percent_third():
    t = np.linspace(0, 0.2, 20001)
    v = tone(t, [15e-3, 0, 0.15e-3], offset=0.45)
    assert measure.thd_pct(t, v, 50) == pytest.approx(1.00, abs=0.005)


def test_thd_adds_harmonics_in_power():
    t = np.linspace(0, 0.2, 20001)
    v = tone(t, [1, 0.01, 0.01, 0, 0.02])
    assert measure.thd_pct(t, v, 50) == pytest.approx(100 * np.sqrt(0.01**2 + 0.01**2 + 0.02**2), abs=0.005)
    assert measure.thd_pct(t, v, 50, harmonics=3) == pytest.approx(100 * np.sqrt(2) * 0.01, abs=0.005)


def test_thd_uses_the_settled_end_on_an_uneven_grid():
    generator = np.random.default_rng(7)
    t = np.sort(np.concatenate(([0, 0.2], generator.uniform(0, 0.2, 40000))))
    start_up = 0.5 * np.exp(-t / 5e-3) * np.sin(2 * np.pi * 170 * t)
    v = tone(t, [1, 0, 0.01, 0, 0, 0, 0.05]) + start_up  # the seventh lies above five harmonics
    assert measure.thd_pct(t, v, 50, periods=4) == pytest.approx(1.00, abs=0.01)
    assert measure.thd_pct(t, v, 50, periods=10) > 1.05


def test_thd_refuses_bad_records():
    t = np.linspace(0, 0.05, 5001)
    v = tone(t, [1, 0, 0.01])
    with pytest.raises(ValueError, match="periods need"):
        measure.thd_pct(t, v, 50, periods=4)
    with pytest.raises(ValueError, match="too few"):
        measure.thd_pct(np.linspace(0, 0.2, 40), tone(np.linspace(0, 0.2, 40), [1]), 50)
    with pytest.raises(ValueError, match="fundamental"):
        measure.thd_pct(t, np.zeros_like(t), 50, periods=2)
    for bad in [(t, v, 0), (t, v, -50), (t[::-1], v, 50), (t, v[:-1], 50), (t, np.where(t > 0.02, np.nan, v), 50)]:
        with pytest.raises(ValueError):
            measure.thd_pct(*bad, periods=2)


# NOISE
def test_noise_of_white_density():
    freq = sweep(start=0.5, stop=1e5, per_decade=20)
    density = np.full(freq.size, 100e-9)
    expected = 1e6 * 100e-9 * np.sqrt(10000 - 1)
    assert measure.noise_uvrms(freq, density, 1.0, 1, 1e4) == pytest.approx(expected, rel=1e-9)
    assert measure.noise_uvrms(freq, density, 2.0, 1, 1e4) == pytest.approx(expected / 2, rel=1e-9)
    assert measure.noise_uvrms(freq, density, 1.0, 1, 2500) == pytest.approx(expected / 2, rel=1e-3)


def test_noise_of_flicker_density():
    freq = sweep(start=1, stop=1e4, per_decade=20)
    density = 1e-6 / np.sqrt(freq)  # 1 uV/rtHz at 1 Hz
    expected = 1e6 * 1e-6 * np.sqrt(np.log(1e4))
    assert measure.noise_uvrms(freq, density, 1.0, 1, 1e4) == pytest.approx(expected, rel=2e-3)


def test_noise_divides_by_the_dc_gain():
    freq = sweep(start=1, stop=1e4, per_decade=20)
    density = np.full(freq.size, 1e-7)
    gain = np.abs(chebyshev(150, freq))  # 0.5 dB below its peak at DC
    expected = 1e6 * 1e-7 * np.sqrt(1e4 - 1) / gain[0]
    assert measure.noise_uvrms(freq, density, gain, 1, 1e4) == pytest.approx(expected, rel=1e-9)
    assert measure.noise_uvrms(freq, density, 1j * gain, 1, 1e4) == pytest.approx(expected, rel=1e-9)


def test_noise_accepts_sweep_ends_rounded_by_the_simulator():
    freq = sweep(start=1, stop=1e4, per_decade=20)
    freq[0] *= 1 + 1e-12
    freq[-1] *= 1 - 1e-12
    measure.noise_uvrms(freq, np.full(freq.size, 1e-7), 1.0, 1, 1e4)


def test_noise_refuses_bad_bands_and_data():
    freq = sweep(start=1, stop=1e4, per_decade=20)
    density = np.full(freq.size, 1e-7)
    with pytest.raises(ValueError, match="below f_hi"):
        measure.noise_uvrms(freq, density, 1.0, 1e4, 1)
    with pytest.raises(ValueError, match="does not cover"):
        measure.noise_uvrms(freq, density, 1.0, 0.5, 1e4)
    with pytest.raises(ValueError, match="does not cover"):
        measure.noise_uvrms(freq, density, 1.0, 1, 2e4)
    with pytest.raises(ValueError, match="negative"):
        measure.noise_uvrms(freq, -density, 1.0, 1, 1e4)
    for gain in (0.0, np.nan, None, "unity", []):
        with pytest.raises(ValueError):
            measure.noise_uvrms(freq, density, gain, 1, 1e4)
    with pytest.raises(ValueError):
        measure.noise_uvrms(freq, density[:-1], 1.0, 1, 1e4)


# POWER
def test_power_of_steady_current():
    t = np.linspace(0, 0.1, 101)
    assert measure.power_nw(t, np.full(t.size, 20e-9), 1.0, 0.02) == pytest.approx(20.0)
    assert measure.power_nw(t, np.full(t.size, 20e-9), 0.9, 0.02) == pytest.approx(18.0)


def test_power_is_time_weighted_after_t_from():
    t = np.concatenate((np.linspace(0, 0.01, 1001), np.linspace(0.02, 0.1, 9)))
    current = np.where(t < 0.02, 1e-6, 10e-9)  # start-up surge, then 10 nA
    assert measure.power_nw(t, current, 1.0, 0.02) == pytest.approx(10.0)
    assert measure.power_nw(t, current, 1.0, 0.0) == pytest.approx(1e3 * (0.01 + 0.005) / 0.1 + 10 * 0.085 / 0.1, rel=1e-6)


def test_power_refuses_flipped_sign_and_bad_windows():
    t = np.linspace(0, 0.1, 101)
    current = np.full(t.size, 20e-9)
    with pytest.raises(ValueError, match="negative"):
        measure.power_nw(t, -current, 1.0, 0.02)
    with pytest.raises(ValueError, match="outside"):
        measure.power_nw(t, current, 1.0, 0.2)
    with pytest.raises(ValueError, match="outside"):
        measure.power_nw(t, current, 1.0, -0.01)
    for bad in [(t[::-1], current, 1.0, 0.02), (t, current[:5], 1.0, 0.02), (t, current, 0, 0.02), (t, current, 1.0, None)]:
        with pytest.raises(ValueError):
            measure.power_nw(*bad)


# PERIODS
def test_crossings_rising_and_falling():
    t = np.linspace(0, 0.01, 10001)
    v = 0.5 + 0.4 * np.sin(2 * np.pi * 1000 * t)
    np.testing.assert_allclose(measure.crossings(t, v, 0.5), np.arange(1, 10) * 1e-3, atol=1e-9)
    np.testing.assert_allclose(measure.crossings(t, v, 0.5, rising=False), (np.arange(10) + 0.5) * 1e-3, atol=1e-9)
    assert measure.crossings(t, v, 1.0).size == 0


def pulses(edges, t):
    v = np.zeros_like(t)
    for edge in edges:
        v[(t >= edge) & (t < edge + 1e-5)] = 1.8
    return v


def test_steady_and_first_period():
    t = np.linspace(0, 0.02, 200001)
    release = 2e-3
    edges = release + np.concatenate(([0.9e-3], 0.9e-3 + 0.6e-3 * np.arange(1, 20)))
    edges = edges[edges < 0.0199]
    v = pulses(edges, t)
    assert measure.steady_period(t, v, 0.9) == pytest.approx(0.6e-3, rel=1e-3)
    assert measure.first_period(t, v, 0.9, release) == pytest.approx(0.9e-3, rel=1e-3)
    assert measure.first_period(t, v, 0.9, release, rising=False) == pytest.approx(0.91e-3, rel=1e-3)


def test_steady_period_takes_the_end():
    t = np.linspace(0, 0.02, 200001)
    slowing = np.cumsum(np.concatenate((0.4e-3 * np.ones(5), 0.8e-3 * np.ones(15))))
    v = pulses(slowing[slowing < 0.0199], t)
    assert measure.steady_period(t, v, 0.9, count=4) == pytest.approx(0.8e-3, rel=1e-3)
    quickening = np.cumsum(np.concatenate((0.8e-3 * np.ones(5), 0.4e-3 * np.ones(30))))
    v = pulses(quickening[quickening < 0.0199], t)
    assert measure.steady_period(t, v, 0.9, count=4) == pytest.approx(0.4e-3, rel=1e-3)


def test_periods_refuse_missing_edges():
    t = np.linspace(0, 0.01, 1001)
    v = pulses([2e-3, 4e-3], t)
    with pytest.raises(ValueError, match="needed"):
        measure.steady_period(t, v, 0.9, count=2)
    with pytest.raises(ValueError, match="no crossing"):
        measure.first_period(t, v, 0.9, 5e-3)
    with pytest.raises(ValueError):
        measure.crossings(t[::-1], v, 0.9)
    with pytest.raises(ValueError):
        measure.crossings(t, v, np.nan)
