from typing import NamedTuple, Sequence

BITS = 8


class Dac(NamedTuple):
    """Copy current of a DAC output by bit, with what flows at code 0."""
    zero: float
    bits: Sequence[float]   # LSB first, A

    def current(self, code):
        if not 0 <= code < 2 ** BITS:
            raise ValueError(f"code {code} outside 0..{2 ** BITS - 1}")
        return self.zero + sum(step for k, step in enumerate(self.bits) if code >> k & 1)


class Oscillator(NamedTuple):
    """Relaxation oscillator: two banks of C_osc in turn, each charged by the trial code's copy to the threshold.

    Each ramp starts from zero across its bank as that bank's reset opens and
    crosses the threshold after C V / I. delay_s runs from the comparator's
    decision to the flip of osc_out, and reset_s holds what else a period
    takes: the new bank's hold after each flip, the copy current's recovery
    after a flip and its fall as the ramp lifts the copies' drains, the
    comparator's input load growing near the threshold, and the mean of the
    two comparators' offsets.
    """
    dac: Dac
    c_osc: float       # F, capacitors and device loads on the ramp
    threshold: float   # V across C_osc
    delay_s: float     # comparator decision to the flip of osc_out
    reset_s: float     # the rest of a period beyond the straight ramp and the delay
    release_s: float   # the rest of the first period

    def ramp_s(self, trial):
        current = self.dac.current(trial)
        if current <= 0:
            return None
        return self.c_osc * self.threshold / current

    def periods(self, trial):
        """Steady and first period at a trial code, as model/search.py takes them."""
        ramp = self.ramp_s(trial)
        if ramp is None:
            return None
        steady = ramp + self.delay_s + self.reset_s
        first = ramp + self.release_s + self.delay_s
        return steady, first
