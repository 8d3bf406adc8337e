"""The table writer, the expectations and the output parser of benches/logic_tb.py."""
import importlib.util
import math
import shutil
from pathlib import Path

import pytest

from benches.lib import scenarios
from model import search
from model.oscillator import Dac, Oscillator

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("logic_tb", ROOT / "benches" / "logic_tb.py")
logic_tb = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_tb)

CONSTANTS = search.read_constants()


def inverse(fsel, boundary_code):
    """Steady and first period K / trial, with the race boundary between two codes."""
    k = search.boundary_s(fsel, constants=CONSTANTS) * boundary_code
    return lambda trial: (k / trial, k / trial)


# KNOWN ANSWERS
def test_known_table_and_expectation():
    table = logic_tb.make_table("known", 1, inverse(150, 117.5), CONSTANTS)
    result = table.result
    assert (result.code, result.err) == (117, False)
    assert [step.trial for step in result.steps] == [128, 64, 96, 112, 120, 116, 118, 117]
    cycles = CONSTANTS.wait_cycles + sum(CONSTANTS.settle_cycles + step.cycles for step in result.steps)
    assert result.time_s == pytest.approx(cycles * search.CLOCK_S)

    # 255 lines, trial 1..255, in ns to the femtosecond, and the expectation is on the written values
    assert len(table.lines) == 255
    k = search.boundary_s(150, constants=CONSTANTS) * 117.5
    trial, steady, first = table.lines[99].split()
    assert int(trial) == 100
    assert float(steady) == pytest.approx(k / 100 * 1e9, abs=1e-6)
    assert table.periods[100] == (float(steady) * 1e-9, float(first) * 1e-9)


def test_file_layout():
    tables = [logic_tb.make_table("known", 1, inverse(150, 117.5), CONSTANTS),
              logic_tb.make_table("stuck", 0, lambda trial: None, CONSTANTS)]
    special = dict.fromkeys(logic_tb.SPECIAL_ORDER, 0)
    lines = logic_tb.table_text(tables, special, CONSTANTS).splitlines()
    assert lines[:4] == ["ligaf_logic_tables 1", "typical " + " ".join(map(str, CONSTANTS.typical_code)),
                         "tables 2", "special 0 0 0 0 0 0 0"]
    assert lines[4].startswith("table 0 pins 1 code 117 err 0 time_ns ") and lines[4].endswith(" steps 8")
    assert lines[5].startswith("step 128 ")
    stuck = lines.index(next(line for line in lines if line.startswith("table 1 ")))
    assert lines[stuck].startswith(f"table 1 pins 0 code {CONSTANTS.typical_code[0]} err 1 ")
    assert lines[stuck + 2] == "1 -1.000000 -1.000000"
    assert lines[-1] == "end 12345"
    assert len(lines) == 4 + 2 + 8 + 1 + 2 * 255 + 1


# SCENARIOS FROM THE MODEL'S EQUATIONS
def inverse_oscillator(fsel, boundary_code):
    """An oscillator with no delay or reset time whose race boundary lies between two codes."""
    c_osc, threshold = 10e-12, 0.2
    lsb = c_osc * threshold / (search.boundary_s(fsel, constants=CONSTANTS) * boundary_code)
    return Oscillator(Dac(0.0, [lsb * 2**k for k in range(8)]), c_osc, threshold, 0.0, 0.0, 0.0)


@pytest.mark.parametrize("fsel", search.FREQUENCIES)
def test_nominal_oscillator_on_the_race_boundary(fsel):
    setting = search.setting_of(fsel)
    code, edges, target = (CONSTANTS.typical_code[setting], CONSTANTS.edges[setting],
                           CONSTANTS.target_cycles[setting])
    nominal = scenarios.nominal(fsel, CONSTANTS)
    steady, first = nominal.periods(code)
    assert first + (edges - 1) * steady == pytest.approx(target * search.CLOCK_S, rel=1e-12)
    assert first - steady == pytest.approx(scenarios.TYPICAL[fsel].first_extra_s, rel=1e-9)

    # one code up races ahead of the clock, one code down does not
    for trial, lost in ((code + 1, True), (code - 1, False)):
        assert search.race(*nominal.periods(trial), edges, target, CONSTANTS.sync_stages)[0] is lost

    # a copy 0.1% weak keeps the typical code, 0.1% strong ends one below
    for copy, found in ((0.999, code), (1.001, code - 1)):
        oscillator = scenarios.spread(nominal, scenarios.Spread(copy=copy))
        result = search.search(oscillator.periods, fsel, CONSTANTS)
        assert (result.code, result.err) == (found, False)


def test_spread_scales_the_nominal():
    nominal = scenarios.nominal(150, CONSTANTS)
    lsb = nominal.dac.bits[0]
    changed = scenarios.spread(nominal, scenarios.Spread(copy=0.5, zero=2, bits="MSB -3%", delay=2, reset=0.5))
    assert changed.dac.current(0) == pytest.approx(lsb)
    assert changed.dac.current(1) == pytest.approx(1.5 * lsb)
    assert changed.dac.current(128) == pytest.approx((1 + 64 * 0.97) * lsb)
    assert changed.delay_s == pytest.approx(2 * nominal.delay_s)
    assert changed.reset_s == pytest.approx(0.5 * nominal.reset_s)
    assert changed.release_s == pytest.approx(0.5 * nominal.release_s)
    stopped = scenarios.spread(nominal, scenarios.Spread(copy=0.0))
    assert all(stopped.periods(trial) is None for trial in range(256))


def test_grid_reaches_both_ends_and_cal_err():
    grid = scenarios.grid(CONSTANTS)
    tables, special = logic_tb.build_tables(grid, CONSTANTS)
    assert 30 <= len(tables) <= 256 and len(tables) == len(grid) + 3
    results = [table.result for table in tables[:len(grid)]]
    codes = {result.code for result in results if not result.err}
    assert codes & {1, 2} and codes & {254, 255} and 0 in codes
    for fsel in search.FREQUENCIES:
        found = [r.code for s, r in zip(grid, results) if s["fsel"] == fsel and not r.err]
        assert min(found) <= 2 and max(found) == 255 and len(set(found)) >= 40
        errors = [s["name"] for s, r in zip(grid, results) if s["fsel"] == fsel and r.err]
        assert f"{fsel} Hz, copy x0" in errors and len(errors) >= 2
    assert set(special) == set(logic_tb.SPECIAL_ORDER)
    assert all(len(tables[index].result.steps) == 8 for index in special.values())

    # no raced edge within rounding of a clock sample, so the RTL and search() cannot split on it
    closest = min(logic_tb.clearance_s(table, CONSTANTS) for table in tables if not table.result.err)
    assert closest > 1e-10


@pytest.mark.parametrize("garble", [
    lambda o: o._replace(dac=o.dac._replace(zero=-1e-12)),
    lambda o: o._replace(dac=o.dac._replace(bits=[-b for b in o.dac.bits])),
    lambda o: o._replace(dac=o.dac._replace(bits=list(o.dac.bits)[:7])),
    lambda o: o._replace(c_osc=math.nan),
    lambda o: o._replace(threshold=0.0),
    lambda o: o._replace(delay_s=math.inf),
    lambda o: o._replace(reset_s=-1e-6),
    lambda o: o._replace(release_s="1e-6"),
])
def test_garbled_oscillator_fails(garble):
    nominal = scenarios.nominal(150, CONSTANTS)
    with pytest.raises(ValueError):
        scenarios.check(garble(nominal))
    good = {"name": "good", "fsel": 150, "oscillator": nominal}
    with pytest.raises(logic_tb.BenchError):
        logic_tb.check_scenarios([good, {"name": "garbled", "fsel": 150, "oscillator": garble(nominal)}])


def test_garbled_spread_or_typed_value_fails():
    nominal = scenarios.nominal(150, CONSTANTS)
    for change in (scenarios.Spread(copy=-0.5), scenarios.Spread(zero=math.nan), scenarios.Spread(bits="MSB +30%"),
                   scenarios.Spread(delay=-1)):
        with pytest.raises(ValueError):
            scenarios.spread(nominal, change)
    typed = scenarios.TYPICAL[150]
    for garbled in (typed._replace(threshold=math.nan), typed._replace(reset_s=1e-3), typed._replace(c_osc=-1e-12)):
        with pytest.raises(ValueError):
            scenarios.nominal(150, CONSTANTS, garbled)


def test_scenario_list_checked():
    oscillator = inverse_oscillator(150, 117.5)
    good = {"name": "a", "fsel": 150, "oscillator": oscillator}
    logic_tb.check_scenarios([good])
    for bad in ([good, dict(good)],                                   # a name twice
                [dict(good, fsel=100)],                               # no such setting
                [dict(good, corner="tt")],                            # a key of another kind
                [{"name": "b", "fsel": 150, "period": oscillator.periods}]):
        with pytest.raises(logic_tb.BenchError):
            logic_tb.check_scenarios(bad)


def test_bad_periods_raise():
    with pytest.raises(logic_tb.BenchError):
        logic_tb.make_table("short", 1, lambda trial: (1e-6, 1e-6), CONSTANTS)
    with pytest.raises(logic_tb.BenchError):
        logic_tb.make_table("nan", 1, lambda trial: (math.nan, 1e-3), CONSTANTS)
    with pytest.raises(logic_tb.BenchError):
        logic_tb.make_table("one number", 1, lambda trial: 1e-3, CONSTANTS)


# PARSER
def good_output(tables=2, failures=0):
    lines = [f"tables read {tables}"]
    lines += [f"result {i} code {100 + i} err 0 done 1 time_ns 70000000.000000" for i in range(tables)]
    lines += [f"FAIL at 1.000 ms: check {i}" for i in range(failures)]
    lines += ["info: 10 checks", f"failures = {failures}", "reset_unknowns = 0", "end of bench",
              "/x/ligaf_cal_model_tb.sv:535: $finish called at 2576034546898437 (1fs)"]
    return "\n".join(lines) + "\n"


def test_parser_reads_good_output():
    outcome = logic_tb.parse(good_output(failures=2), 2)
    assert (outcome.failures, outcome.reset_unknowns) == (2, 0)
    assert outcome.results[1].code == 101


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("failures = 0\n", ""),                        # no failures line
    lambda text: text.replace("reset_unknowns = 0\n", ""),                  # no reset_unknowns line
    lambda text: text.replace("end of bench\n", ""),                        # cut short
    lambda text: text.replace("failures = 0", "failures = zero"),           # not a number
    lambda text: text.replace("failures = 0", "failures = 3"),              # count without FAIL lines
    lambda text: text.replace("result 1 ", "result 0 "),                    # a result twice
    lambda text: text.replace("tables read 2", "tables read 1"),            # short read
    lambda text: text.replace("info: 10 checks", "ERROR: something else"),  # a stray line
    lambda text: text.replace("end of bench\n", "end of bench\nFAIL at 9.000 ms: late\n"),
    lambda text: "\n".join(text.splitlines()[:3]),                          # truncated
    lambda text: "",
])
def test_parser_rejects_garbled_output(garble):
    with pytest.raises(logic_tb.BenchError):
        logic_tb.parse(garble(good_output()), 2)


# THE BENCH ON THE RTL
def test_bench_on_a_short_scenario_list(tmp_path, capsys):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog is not installed")
    short = [{"name": f"{fsel} Hz", "fsel": fsel, "oscillator": inverse_oscillator(fsel, boundary)}
             for fsel, boundary in ((50, 80.5), (150, 117.5), (300, 200.5))]
    outcome = logic_tb.run(tmp_path, short)
    printed = capsys.readouterr().out
    assert (outcome.failures, outcome.reset_unknowns) == (0, 0), printed
    assert [outcome.results[i].code for i in range(3)] == [80, 117, 200]
    assert "failures = 0\n" in printed and "reset_unknowns = 0\n" in printed
