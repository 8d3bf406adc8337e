"""Race search on the transistor oscillator, then the filter at the code it found.

One ngspice simulator holds the whole IP for one corner and mismatch sample, so
the search's oscillator periods and the filter's response come from the same
draw. The code and the trial code enter as parameters.
"""
import numpy as np

from benches.lib import circuit, measure, oscillator_check
from model import search
from benches.lib.ngspice import Simulator

RELEASE_S = 10e-6        # osc_run rises here; the operating point is the settled reset
OSC_OVER_FC = 7          # low end of f_osc / fc over corners and iref, sizes the first trial
STEADY_COUNT = 2         # steady periods after the first
STEPS_PER_PERIOD = 400   # maximum step, a fraction of the expected period
TRUNCATION_TOLERANCE = 1  # ngspice trtol for the oscillator's transients
# The latch and sequencer nodes swing 1 to 4 fC, below ngspice's default
# chgtol of 10 fC, so the step control never saw them and accepted a latch
# that flipped 100 to 150 ns before its decision in one step.
CHARGE_TOLERANCE = 1e-16
# At a 2 us cap a 4 ns step after a full one flipped the latch with no
# decision at ff (sample 2, trial 64); at 1 us it did not.
LONGEST_STEP_S = 1e-6    # cap on the step at STEPS_PER_PERIOD, scaled for finer runs


def osc_run_source():
    """osc_run held low through the operating point, released at RELEASE_S."""
    return [f"vosc_run osc_run_drive 0 pulse(0 {{dvdd*run}} {RELEASE_S:g} "
            f"{circuit.EDGE_SECONDS:g} {circuit.EDGE_SECONDS:g} 1 2)",
            f"rosc_run osc_run_drive osc_run {circuit.LOGIC_OHMS:g}",
            f"cosc_run osc_run 0 {circuit.LOGIC_FARADS:g}"]


def bench_lines(fsel, code, iref="{iref}"):
    lines = [".param iref=1n"] + circuit.top_level(fsel, code, osc_en=1, osc_run=1, iref=iref)
    # osc_run gets a release edge instead of a level
    drop = {f"vosc_run osc_run_drive 0 {{dvdd*run}}", f"rosc_run osc_run_drive osc_run {circuit.LOGIC_OHMS:g}",
            f"cosc_run osc_run 0 {circuit.LOGIC_FARADS:g}"}
    kept = [line for line in lines if line not in drop]
    if len(kept) != len(lines) - 3:
        raise circuit.BenchError("osc_run lines not found in the bench circuit")
    return kept + osc_run_source()


class BenchSimulator(Simulator):
    """The pipe simulator with what the oscillator's self-checks need of its netlist."""

    def __init__(self, deck_path, workdir, seed, netlist_path):
        self.probe = oscillator_check.Probe(netlist_path)
        super().__init__(deck_path, workdir, seed=seed)

    def oscillator_transient(self, step, stop, *expressions):
        """A transient of the running oscillator, judged by the self-checks, and the vectors asked for."""
        # A device current is kept only when saved by name, and the save list
        # outlives the run, so it is set afresh for each transient.
        self.command(f"option trtol={TRUNCATION_TOLERANCE} chgtol={CHARGE_TOLERANCE:g}")
        self.command(f"delete all\nsave all {oscillator_check.CURRENT}")
        self.command(f"tran {step:g} {stop:g} 0 {step:g}")
        asked = list(dict.fromkeys(list(expressions) + self.probe.vectors()))
        wave = self.vectors(*asked)
        self.command("delete all")
        verdict = self.probe.judge(wave)
        return wave, verdict


def open_simulator(env, fsel, name="calibrated"):
    code = search.read_constants().typical_code[search.setting_of(fsel)]
    body = bench_lines(fsel, code)
    text = circuit.deck(f"LIGAF {name} at {env['corner']}", env, body, [])
    path = circuit.write(env, f"{name}.sp", text)
    seed = env["seed"] or 1
    return BenchSimulator(path, env["dir"], seed, env["netlist"])


def expected_period(fsel, trial, known=None):
    """Period expected at a trial code, from a measured (trial, period) if there is one."""
    if known is not None:
        return known[1] * known[0] / trial
    return 100 / trial / (OSC_OVER_FC * fsel)


def oscillator_periods(simulator, fsel, trial, expected=None, steps=STEPS_PER_PERIOD):
    """Steady and first period of the oscillator at a trial code.

    The transient stops once the first and STEADY_COUNT steady periods should
    be in. A run that falls short is repeated twice as long, so a poor
    estimate costs time and never a period.
    """
    estimate = expected or expected_period(fsel, trial)
    span = (STEADY_COUNT + 1.5) * estimate
    # The flips and the comparator take microseconds whatever the period, so
    # the longest periods (50 Hz) get a shorter step than their share.
    step = min(estimate, STEPS_PER_PERIOD * LONGEST_STEP_S) / steps
    for attempt in range(3):
        found = _run_trial(simulator, fsel, trial, RELEASE_S + span, step)
        if found != "short":
            return found
        span *= 2
    raise circuit.BenchError(f"trial {trial}: fewer than {STEADY_COUNT + 1} flips in {RELEASE_S + span / 2:g} s")


def _run_trial(simulator, fsel, trial, stop, step):
    # The filter's copies hold the typical code during a search, as the logic
    # drives them, whatever code an earlier run left.
    simulator.alter("code", search.read_constants().typical_code[search.setting_of(fsel)])
    simulator.alter("trial", trial)
    simulator.alter("en", 1)
    simulator.alter("run", 1)
    simulator.reset()

    # Each flip moves the DAC copies' drains by the threshold in nanoseconds.
    # At the default truncation tolerance the search's step resolves that
    # differently and the period moved 0.8% against a step four times finer.
    # osc_out is a level that toggles once a ramp, so no sample can miss a
    # flip. A ramp that stalls fails the self-checks, so no trial returns
    # "never fires".
    wave, _ = simulator.oscillator_transient(step, stop, "v(osc_out)", "v(dvdd)")
    t = wave["time"]
    half = wave["v(dvdd)"][0] / 2
    flips = np.sort(np.concatenate([measure.crossings(t, wave["v(osc_out)"], half),
                                    measure.crossings(t, wave["v(osc_out)"], half, rising=False)]))
    flips = flips[flips > RELEASE_S]
    if flips.size < STEADY_COUNT + 1:
        return "short"
    steady = float((flips[STEADY_COUNT] - flips[0]) / STEADY_COUNT)
    first = float(flips[0] - RELEASE_S)
    return steady, first


def filter_response(simulator, code, fsel):
    """Differential gain of the filter at a code, oscillator off."""
    simulator.alter("code", code)
    simulator.alter("trial", code)
    simulator.alter("en", 0)
    simulator.alter("run", 0)
    simulator.reset()
    simulator.command(f"ac dec 50 {fsel / 100:g} {fsel * 30:g}")
    wave = simulator.vectors("mag(v(outp)-v(outn))")
    return wave["frequency"], wave["mag(v(outp)-v(outn))"]


def calibrate(simulator, fsel, log=print, trials=None):
    """Run the race search on the transistors; return the search result.

    trials, a list, receives each trial as (code, expected period, periods).
    """
    known = None

    def period(trial):
        nonlocal known
        expected = expected_period(fsel, trial, known)
        found = oscillator_periods(simulator, fsel, trial, expected)
        known = (trial, found[0])
        log(f"trial {trial}: steady {found[0] * 1e6:.2f} us, first {found[1] * 1e6:.2f} us")
        if trials is not None:
            trials.append((trial, expected, found))
        return found
    return search.search(period, fsel)


def cutoff_and_ripple(freq, gain):
    fc = measure.cutoff(freq, gain)
    return fc, measure.ripple_db(freq, gain, fc)


def read_wrdata(path):
    """Frequency and gain columns of a wrdata table of one real vector."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < 3:
        raise ValueError(f"{path} holds {data.shape} values, expected frequency and gain columns")
    return data[:, 0], data[:, 1]
