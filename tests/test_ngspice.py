import math

import pytest

from benches.lib import measure
from benches.lib.ngspice import ERROR, NgspiceError, Simulator, figures, run_batch

RC_DECK = """RC low-pass for the simulator tests
.param rval=1k mismatch=0
.param rdraw={rval*(1 + mismatch*agauss(0, 0.1, 1))}
V1 in 0 dc 0 ac 1
R1 in out {rdraw}
C1 out 0 1u
.end
"""

# -3 dB of an RC low-pass sits at sqrt(10^0.3 - 1) of its pole
RC_CUTOFF = math.sqrt(10**0.3 - 1) / (2 * math.pi * 1e3 * 1e-6)

BATCH_DECK = """RC low-pass in batch
V1 in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 1u
.control
ac dec 50 1 1e6
meas ac f3db when vdb(out)=-3
echo "threads = $num_threads"
echo "pole_hz = {pole}"
{extra}
.endc
.end
"""


@pytest.fixture
def rc_deck(tmp_path):
    path = tmp_path / "rc.sp"
    path.write_text(RC_DECK)
    return path


@pytest.fixture
def simulator(rc_deck, tmp_path):
    with Simulator(rc_deck, tmp_path) as running:
        yield running


# SIMULATOR
def test_alter_moves_the_cutoff(simulator):
    simulator.command("ac dec 50 1 1e6")
    before = simulator.measure("meas ac f3db when vdb(out)=-3")
    assert before == pytest.approx(RC_CUTOFF, rel=2e-3)
    assert before == simulator.value("f3db")

    simulator.alter("rval", "2k")
    simulator.reset()
    simulator.command("ac dec 50 1 1e6")
    after = simulator.measure("meas ac f3db when vdb(out)=-3")
    assert before / after == pytest.approx(2.0, rel=1e-4)

    simulator.alter("rval", 500)
    simulator.reset()
    simulator.command("ac dec 50 1 1e6")
    assert simulator.measure("meas ac f3db when vdb(out)=-3") / before == pytest.approx(2.0, rel=1e-4)


def test_vectors_feed_the_measurements(simulator):
    simulator.command("ac dec 100 1 1e6")
    response = simulator.vectors("mag(v(out))", "vdb(out)")
    assert list(response) == ["frequency", "mag(v(out))", "vdb(out)"]
    assert response["frequency"][0] == pytest.approx(1.0)
    assert response["frequency"].size == 601
    assert measure.cutoff(response["frequency"], response["mag(v(out))"]) == pytest.approx(RC_CUTOFF, rel=1e-3)


def test_noise_of_the_resistor(simulator):
    simulator.command("noise v(out) v1 dec 20 1 1e4")
    simulator.command("setplot noise1")
    spectrum = simulator.vectors("onoise_spectrum")
    found = measure.noise_uvrms(spectrum["frequency"], spectrum["onoise_spectrum"], 1.0, 1, 1e4)

    # 4kTR through the RC pole, integrated in closed form
    pole = 1 / (2 * math.pi * 1e3 * 1e-6)
    band = math.atan(1e4 / pole) - math.atan(1 / pole)
    expected = 1e6 * math.sqrt(4 * 1.380649e-23 * 300.15 * 1e3 * pole * band)
    assert found == pytest.approx(expected, rel=5e-3)
    assert found == pytest.approx(1e6 * simulator.value("noise2.onoise_total"), rel=5e-3)


def test_value_reads_full_precision(simulator):
    assert simulator.value("1/3") == pytest.approx(1 / 3, rel=1e-11)
    assert simulator.value("@r1[resistance]") == pytest.approx(1e3, rel=1e-12)


def test_mismatch_draw_survives_alter_and_reset(rc_deck, tmp_path):
    with Simulator(rc_deck, tmp_path, seed=11) as first:
        first.alter("mismatch", 1)
        first.reset()
        drawn = first.value("@r1[resistance]")
        assert drawn != pytest.approx(1e3, rel=1e-3)

        first.alter("rval", "2k")
        first.reset()
        assert first.value("@r1[resistance]") == pytest.approx(2 * drawn, rel=1e-10)

        first.alter("rval", "1k")
        first.reset()
        assert first.value("@r1[resistance]") == pytest.approx(drawn, rel=1e-10)

        # a bare reset draws again, which is what Simulator.reset avoids
        first.command("reset")
        assert first.value("@r1[resistance]") != pytest.approx(drawn, rel=1e-6)

    with Simulator(rc_deck, tmp_path, seed=11) as again:
        again.alter("mismatch", 1)
        again.reset()
        assert again.value("@r1[resistance]") == pytest.approx(drawn, rel=1e-10)

    with Simulator(rc_deck, tmp_path, seed=12) as other:
        other.alter("mismatch", 1)
        other.reset()
        assert other.value("@r1[resistance]") != pytest.approx(drawn, rel=1e-6)


@pytest.mark.parametrize(
    "text, message",
    [
        ("bogus", "no such command"),
        ("alterparam nosuch=3", "not found"),
        ("print v(nosuch)", "not available"),
        ("source nosuch.sp", "No such file"),
    ],
)
def test_bad_command_raises(simulator, text, message):
    with pytest.raises(NgspiceError, match=message):
        simulator.command(text)
    assert simulator.value("2*3") == 6


def test_bad_measurement_raises(simulator):
    simulator.command("ac dec 50 1 1e6")
    with pytest.raises(NgspiceError, match="out of interval"):
        simulator.measure("meas ac f3db when vdb(out)=-300")
    with pytest.raises(ValueError):
        simulator.measure("print f3db")
    with pytest.raises(NgspiceError, match="no scalar"):
        simulator.value("frequency")
    with pytest.raises(NgspiceError, match="complex"):
        simulator.vectors("v(out)")
    with pytest.raises(NgspiceError, match="not available"):
        simulator.vectors("v(nosuch)")
    assert simulator.measure("meas ac f3db when vdb(out)=-3") == pytest.approx(RC_CUTOFF, rel=2e-3)


def test_killed_process_raises(simulator):
    simulator.process.kill()
    simulator.process.wait()
    with pytest.raises(NgspiceError, match="ngspice"):
        simulator.command("ac dec 50 1 1e6")


def test_quit_raises_at_end_of_file(simulator):
    with pytest.raises(NgspiceError, match="ended"):
        simulator.command("quit")


def test_missing_deck_raises(tmp_path):
    with pytest.raises(NgspiceError, match="No such file"):
        Simulator(tmp_path / "nosuch.sp", tmp_path)


def test_error_lines():
    errors = [
        "Error: measure  f3db  when(WHEN) : out of interval",
        " meas ac f3db when vdb(out)=-300 failed!",
        "doAnalyses: TRAN:  Timestep too small; time = 1.2e-3, timestep = 1e-21",
        "tran simulation(s) aborted",
        "Could not find a valid modelname",
        "Warning from checkvalid: vector nosuch is not available or has zero length.",
        "bogus: no such command available in ngspice",
        "Command 'source' failed:",
        "    Simulation interrupted due to error!",
    ]
    quiet = [
        "fc_err_pct = 1.25",
        "error_budget = 7.5",
        "Warning: Dynamic gmin stepping failed",
        "Note: Transient op finished successfully",
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
    ]
    assert [line for line in errors if not ERROR.search(line)] == []
    assert [line for line in quiet if ERROR.search(line)] == []


def test_figures():
    assert figures(["f3db                =  1.587781e+02", "w = 317.556 targ= 1e-3", "Index   v(out)", "n = -4"]) == {
        "f3db": 158.7781,
        "w": 317.556,
        "n": -4.0,
    }
    assert figures(["x = 1.2.3", "x = fast", "a b = 3", "x ="]) == {}
    with pytest.raises(NgspiceError, match="twice"):
        figures(["x = 1", "x = 2"])


# BATCH RUN
def batch_deck(tmp_path, extra=""):
    path = tmp_path / "batch.sp"
    path.write_text(BATCH_DECK.format(pole=1 / (2 * math.pi * 1e-3), extra=extra))
    return path


def test_run_batch_returns_the_figures(tmp_path):
    found = run_batch(batch_deck(tmp_path), tmp_path)
    assert set(found) == {"f3db", "threads", "pole_hz"}
    assert found["threads"] == 1
    assert found["f3db"] == pytest.approx(RC_CUTOFF, rel=2e-3)
    assert found["pole_hz"] == pytest.approx(159.155, rel=1e-5)


def test_run_batch_raises_on_errors(tmp_path):
    with pytest.raises(NgspiceError, match="out of interval"):
        run_batch(batch_deck(tmp_path, "meas ac flow when vdb(out)=-300"), tmp_path)
    with pytest.raises(NgspiceError, match="exited 1"):
        run_batch(tmp_path / "nosuch.sp", tmp_path)
    with pytest.raises(NgspiceError, match="exited 3"):
        run_batch(batch_deck(tmp_path, "quit 3"), tmp_path)
    with pytest.raises(NgspiceError, match="twice"):
        run_batch(batch_deck(tmp_path, 'echo "f3db = 1"'), tmp_path)
