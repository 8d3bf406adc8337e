import math
from typing import NamedTuple, Optional

from model import search
from model.oscillator import BITS, Dac, Oscillator


# TYPED-IN OSCILLATOR AT TT
class Typical(NamedTuple):
    threshold: float   # V across C_osc
    c_osc: float       # F
    delay_s: float
    reset_s: float
    first_extra_s: float  # first period less the steady one


# From signoff sim signoff/ligaf.toml model --corner tt --at fsel=N, one run a
# setting. first_extra_s is the first flip's time after the release less the steady
# period, read from that run's last oscillator transient (simulator_vectors.txt).
TYPICAL = {
    50: Typical(0.2046, 10.1281e-12, 3.464e-6, 28.172e-6, 16.12e-6),
    150: Typical(0.2082, 10.1196e-12, 2.127e-6, 15.480e-6, 3.46e-6),
    300: Typical(0.2113, 10.1131e-12, 1.797e-6, 10.603e-6, 1.30e-6),
}


# SPREAD
# relative error of each DAC bit, LSB first
BIT_ERRORS = {
    "ideal": (0.0,) * BITS,
    "MSB -3%": (0, 0, 0, 0, 0, 0, 0, -0.03),
    "MSB +3%": (0, 0, 0, 0, 0, 0, 0, 0.03),
    "alternating 4%": (0.04, -0.04, 0.04, -0.04, 0.03, -0.03, 0.02, -0.02),
    "rising -4 to +4%": (-0.04, -0.03, -0.02, -0.01, 0.01, 0.02, 0.03, 0.04),
}


class Spread(NamedTuple):
    copy: float = 1.0       # copy current per code, times nominal
    zero: float = 0.0       # current at code 0, in LSBs of the scaled copy
    bits: str = "ideal"     # key of BIT_ERRORS
    delay: float = 1.0      # comparator delay, times nominal
    reset: float = 1.0      # time outside the ramp, times nominal

    def label(self) -> str:
        parts = [f"copy x{self.copy:g}"]
        if self.zero:
            parts.append(f"{self.zero:g} LSB at code 0")
        if self.bits != "ideal":
            parts.append(f"bits {self.bits}")
        if self.delay != 1.0 or self.reset != 1.0:
            parts.append(f"delay x{self.delay:g}, reset x{self.reset:g}")
        return ", ".join(parts)


def check(oscillator: Oscillator) -> Oscillator:
    """The oscillator if its parameters make sense, else ValueError."""
    if not isinstance(oscillator, Oscillator) or not isinstance(oscillator.dac, Dac):
        raise ValueError(f"{oscillator!r} is not a model oscillator")
    dac = oscillator.dac
    if len(dac.bits) != BITS:
        raise ValueError(f"{len(dac.bits)} DAC bits, {BITS} expected")
    numbers = [dac.zero, *dac.bits, oscillator.c_osc, oscillator.threshold, oscillator.delay_s,
               oscillator.reset_s, oscillator.release_s]
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in numbers):
        raise ValueError(f"oscillator parameters {numbers} are not all finite numbers")
    if dac.zero < 0 or min(dac.bits) < 0:
        raise ValueError(f"negative DAC current (code 0 {dac.zero:.3e} A, bits {list(dac.bits)})")
    if oscillator.c_osc <= 0 or oscillator.threshold <= 0:
        raise ValueError(f"C_osc {oscillator.c_osc:.3e} F and threshold {oscillator.threshold:.3e} V must be positive")
    if min(oscillator.delay_s, oscillator.reset_s, oscillator.release_s) < 0:
        raise ValueError("negative delay, reset or release time")
    return oscillator


def nominal(fsel: int, constants: search.Constants, typical: Optional[Typical] = None) -> Oscillator:
    """The typed-in oscillator with a binary DAC whose typical code puts the M-th edge on target cycle N."""
    typical = typical or TYPICAL[fsel]
    code = constants.typical_code[search.setting_of(fsel)]
    steady = search.boundary_s(fsel, typical.first_extra_s, constants)
    ramp = steady - typical.delay_s - typical.reset_s
    if not ramp > 0:
        raise ValueError(f"{fsel} Hz: no ramp left in a steady period of {steady:.3e} s")
    lsb = typical.c_osc * typical.threshold / ramp / code
    dac = Dac(0.0, tuple(lsb * 2**k for k in range(BITS)))
    return check(Oscillator(dac, typical.c_osc, typical.threshold, typical.delay_s, typical.reset_s,
                            typical.reset_s + typical.first_extra_s))


def spread(base: Oscillator, change: Spread) -> Oscillator:
    if change.bits not in BIT_ERRORS:
        raise ValueError(f"no bit errors named {change.bits!r}")
    bits = tuple(change.copy * step * (1 + error) for step, error in zip(base.dac.bits, BIT_ERRORS[change.bits]))
    dac = Dac(change.copy * change.zero * base.dac.bits[0], bits)
    return check(base._replace(dac=dac, delay_s=base.delay_s * change.delay, reset_s=base.reset_s * change.reset,
                               release_s=base.release_s * change.reset))


# GRID
# No copy is a round number. A copy times (trial + zero) equal to the typical
# code would put an edge exactly on a clock sample, where the RTL and search()
# can split on rounding.
COPIES = (0.383, 0.452, 0.553, 0.617, 0.703, 0.779, 0.851, 0.922, 0.973, 1.027, 1.083, 1.152, 1.247, 1.396, 1.603)
TIMINGS = ((0.5, 0.5), (2, 2), (0.5, 2), (2, 0.5))


def spreads(code: int):
    """Changes from the nominal oscillator whose typical code is code."""
    found = [Spread(copy=copy) for copy in COPIES]
    found += [Spread(copy=copy, delay=delay, reset=reset) for copy in (0.553, 0.851, 1.152, 1.603)
              for delay, reset in TIMINGS]
    for copy in (0.703, 0.973, 1.309):
        found += [Spread(copy=copy, bits=name) for name in BIT_ERRORS if name != "ideal"]
        found += [Spread(copy=copy, zero=zero) for zero in (0.5, 4.3)]

    # Beyond the spread: a stopped oscillator, one too slow for step 1 (cal_err),
    # searches that end near code 255, and currents at code 0 that end them near 0.
    found += [Spread(copy=0.0), Spread(copy=0.04), Spread(copy=0.12), Spread(copy=0.3),
              Spread(copy=round(code / 253.6, 4)), Spread(copy=1.897),
              Spread(zero=code - 1.4), Spread(zero=code - 2.6), Spread(zero=code + 6.3),
              Spread(copy=0.553, zero=61.3, bits="alternating 4%")]
    return found


def grid(constants: search.Constants):
    """Scenarios for the logic bench: name, cutoff setting and oscillator."""
    found = []
    for fsel in search.FREQUENCIES:
        base = nominal(fsel, constants)
        for change in spreads(constants.typical_code[search.setting_of(fsel)]):
            found.append({"name": f"{fsel} Hz, {change.label()}", "fsel": fsel, "oscillator": spread(base, change)})
    return found
