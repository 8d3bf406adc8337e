"""The oscillator's self-checks on synthetic transients with known answers."""
import numpy as np
import pytest

from benches.lib import oscillator_check as check

DVDD = 1.8
CURRENT = 1e-9
C_OSC = 1e-12
SLOPE = CURRENT / C_OSC      # 1 mV/us
THRESHOLD = 0.22
BOT = 0.3
RELEASE = 10e-6
HOLD = 1e-6                  # new bank's reset opens this long after a flip
STEP = 0.1e-6


def oscillator(ramps=4, slopes=None, short=None, overshoot=0.0, stall_after=None, stop=None, run_fall=None,
               undecided=None):
    """A two-bank oscillator: each ramp rises at its slope from its bank's reset and flips osc_out at the threshold.

    short = (ramp index, volts) ends that ramp early at that level, with no
    decision. stall_after stops the current after that many ramps. run_fall
    drops osc_run at a time, which forces osc_out low. undecided names a
    ramp whose end has no comparator decision.
    """
    slopes = slopes or [SLOPE] * ramps
    end = stop or RELEASE + sum(THRESHOLD / s + HOLD for s in slopes) + 50e-6
    t = np.arange(0, end, STEP)
    run = np.where(t >= RELEASE, DVDD, 0.0)
    out = np.zeros_like(t)
    across = {"A": np.zeros_like(t), "B": np.zeros_like(t)}
    reset = {"A": np.full_like(t, DVDD), "B": np.full_like(t, DVDD)}
    decision = {"A": np.zeros_like(t), "B": np.zeros_like(t)}
    bank, level, started, ramp, high = "A", 0.0, RELEASE, 0, False
    for k in range(t.size):
        if t[k] < RELEASE:
            continue
        if run_fall is not None and t[k] >= run_fall:
            run[k] = 0.0
            high = False
            out[k] = 0.0
            continue
        opened = t[k] >= started + (HOLD if ramp else 0)
        reset[bank][k] = 0.0 if opened else DVDD
        reset["B" if bank == "A" else "A"][k] = DVDD
        slope = slopes[min(ramp, len(slopes) - 1)]
        if stall_after is not None and ramp >= stall_after:
            slope = 0.0
        if opened:
            level += slope * STEP
        across[bank][k] = level
        limit = THRESHOLD + overshoot
        if short is not None and short[0] == ramp:
            limit = short[1]
        if level >= limit and ramp < len(slopes):
            if ramp != undecided:
                decision[bank][k:k + int(HOLD / STEP)] = DVDD
            high = not high
            bank, level, started, ramp = ("B" if bank == "A" else "A"), 0.0, t[k], ramp + 1
        out[k] = DVDD if high else 0.0
    wave = {
        "time": t,
        check.RUN: run,
        check.OUT: out,
        check.SUPPLY: np.full_like(t, DVDD),
        check.RAMP_A: across["A"] + BOT,
        check.RAMP_B: across["B"] + BOT,
        check.BOT: np.full_like(t, BOT),
        check.THRESHOLD: np.full_like(t, BOT + THRESHOLD),
        check.RESET_A: reset["A"],
        check.RESET_B: reset["B"],
        check.DECISION_A: decision["A"],
        check.DECISION_B: decision["B"],
        check.CURRENT: np.full_like(t, CURRENT),
        "v(xligaf.xosc.net1)": np.full_like(t, DVDD),
    }
    return wave


NODES = ["v(xligaf.xosc.net1)"]


# KNOWN ANSWERS
def test_a_steady_oscillator_passes():
    verdict = check.judge(oscillator(overshoot=3e-3), C_OSC, NODES)
    assert verdict.flips == 4
    assert verdict.flip_mv == pytest.approx(3.0, abs=0.2)
    assert verdict.slope_ratio == pytest.approx(1.0, abs=0.02)


def test_a_short_ramp_fails():
    # bank B's ramp ends 190 mV short, as on ff samples 22 and 29
    with pytest.raises(check.OscillatorCheckError, match="bank B at 30.0 mV"):
        check.judge(oscillator(short=(1, 0.030)), C_OSC, NODES)


def test_the_flip_window_is_ten_millivolts():
    check.judge(oscillator(short=(1, THRESHOLD - 9e-3)), C_OSC, NODES)
    with pytest.raises(check.OscillatorCheckError, match="12.0 mV below the threshold"):
        check.judge(oscillator(short=(1, THRESHOLD - 12e-3)), C_OSC, NODES)
    with pytest.raises(check.OscillatorCheckError, match="mV above the threshold"):
        check.judge(oscillator(overshoot=12e-3), C_OSC, NODES)


def test_a_flip_without_a_decision_fails():
    # the latch flips at the threshold with its comparator still undecided
    with pytest.raises(check.OscillatorCheckError, match="no decision from bank B"):
        check.judge(oscillator(undecided=1), C_OSC, NODES)


def test_a_stalled_latch_fails():
    with pytest.raises(check.OscillatorCheckError, match="bank A stalls"):
        check.judge(oscillator(stall_after=2, stop=RELEASE + 2 * (THRESHOLD / SLOPE + HOLD) + 300e-6), C_OSC, NODES)


def test_the_stall_limit_is_half_the_slope():
    # a factor of two either side of the limit
    check.judge(oscillator(slopes=[SLOPE, 0.6 * SLOPE, SLOPE]), C_OSC, NODES)
    with pytest.raises(check.OscillatorCheckError, match="bank B stalls"):
        check.judge(oscillator(slopes=[SLOPE, 0.4 * SLOPE, SLOPE]), C_OSC, NODES)
    # the same ramps pass against a capacitance twice as large
    check.judge(oscillator(slopes=[SLOPE, 0.4 * SLOPE, SLOPE]), 2 * C_OSC, NODES)


def test_a_node_beyond_the_rails_fails():
    wave = oscillator()
    wave["v(xligaf.xosc.net1)"][300] = -3.4
    with pytest.raises(check.OscillatorCheckError, match=r"net1\) reaches -3.400 V"):
        check.judge(wave, C_OSC, NODES)
    wave = oscillator()
    wave["v(xligaf.xosc.net1)"][300] = DVDD + 0.35
    with pytest.raises(check.OscillatorCheckError, match="outside the rails"):
        check.judge(wave, C_OSC, NODES)
    wave["v(xligaf.xosc.net1)"][300] = DVDD + 0.25
    check.judge(wave, C_OSC, NODES)


def test_the_fall_of_osc_run_is_not_judged():
    # osc_out is forced low mid-ramp on bank B, with no decision
    wave = oscillator(run_fall=RELEASE + THRESHOLD / SLOPE + 100e-6)
    verdict = check.judge(wave, C_OSC, NODES)
    assert verdict.flips == 1


def test_a_node_is_judged_only_while_running():
    wave = oscillator()
    wave["v(xligaf.xosc.net1)"][5] = -3.4    # before the release
    check.judge(wave, C_OSC, NODES)


def test_worst_flip_in_both_orders():
    probe = check.Probe.__new__(check.Probe)
    probe.c_osc, probe.nodes, probe.verdicts = C_OSC, {"net1": NODES[0]}, []
    for order in ((2e-3, 7e-3), (7e-3, 2e-3)):
        probe.verdicts = []
        for overshoot in order:
            probe.judge(oscillator(overshoot=overshoot))
        assert probe.worst_flip_mv() == pytest.approx(7.0, abs=0.2)


# GARBLED INPUT
def test_a_missing_vector_fails():
    wave = oscillator()
    del wave[check.RESET_B]
    with pytest.raises(check.OscillatorCheckError, match="saved no"):
        check.judge(wave, C_OSC, NODES)


def test_a_non_finite_sample_fails():
    wave = oscillator()
    wave[check.RAMP_A][400] = np.nan
    with pytest.raises(ValueError):
        check.judge(wave, C_OSC, NODES)


def test_no_release_fails():
    wave = oscillator()
    wave[check.RUN][:] = 0.0
    with pytest.raises(check.OscillatorCheckError, match="never rises"):
        check.judge(wave, C_OSC, NODES)


def test_no_judged_transient_has_no_figure():
    probe = check.Probe.__new__(check.Probe)
    probe.verdicts = []
    with pytest.raises(check.OscillatorCheckError):
        probe.worst_flip_mv()


# NETLIST
NETLIST = """* cells
.subckt ligaf_osc avdd vss dvdd iosc en run deca decb osc_out rampa rampb vth
XMQP1 net1 qb dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42
XC1A rampa bot sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC6A rampa bot sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=1
XC1B rampb bot sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC6B rampb bot sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=1
XCV vth bot sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XMEN iosc en feed vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1
.ends
"""


def test_bank_capacitance_and_nodes(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    assert check.bank_capacitance(path) == pytest.approx((900 + 256) * 2e-15)
    nodes = check.node_vectors(path)
    assert nodes["net1"] == "v(xligaf.xosc.net1)"
    assert nodes["rampa"] == "v(xligaf.rampa)"
    assert nodes["en"] == "v(osc_en)"
    assert nodes["iosc"] == "v(xligaf.iosc)"
    assert "dvdd" not in nodes and "vss" not in nodes


def test_a_netlist_without_banks_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace("rampa bot", "rampa vss").replace("rampb bot", "rampb vss"))
    with pytest.raises(check.OscillatorCheckError, match="no MIM units"):
        check.bank_capacitance(path)


def test_a_table_without_rows_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(osc_out)\n")
    with pytest.raises(check.OscillatorCheckError):
        check.read_table(path)
    with pytest.raises(check.OscillatorCheckError, match="missing"):
        check.read_table(tmp_path / "none.txt")


# DECKS
ROOT = check.LEVEL.parents[1]


@pytest.mark.parametrize("deck, table", [("osc.sp", "osc_oscillator.txt"), ("whole_step.sp", "whole_step_oscillator.txt")])
def test_decks_save_and_write_every_checked_vector(deck, table):
    netlist_path = ROOT / "build" / "xschem" / "ligaf_osc.spice"
    if not netlist_path.exists():
        pytest.fail(f"{netlist_path} is missing: run make netlists")
    wanted = check.Probe(netlist_path).vectors()
    joined = []
    for line in (ROOT / "benches" / deck).read_text().lower().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += line[1:]
        else:
            joined.append(line)
    saved = {word for line in joined if line.startswith("save ") for word in line.split()[1:]}
    written = [line.split()[2:] for line in joined if line.startswith(f"wrdata {table}")]
    assert len(written) == 1
    assert set(wanted) <= saved
    assert written[0] == wanted
