"""The table writer, the expectations and the output parser of benches/logic_tb.py."""
import importlib.util
import math
import shutil
from pathlib import Path

import pytest

from model import search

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


def equation_periods():
    """27 scenarios from the oscillator's equation with typed-in values, a test input."""
    found = []
    for fsel, at_100 in ((50, 1.1e-9), (150, 3.3e-9), (300, 6.6e-9)):
        for corner, factor in (("tt", 1.0), ("ss", 0.85), ("ff", 1.15)):
            for iref in (0.75e-9, 1e-9, 1.25e-9):
                full = at_100 * 255 / 100 * factor * iref / 1e-9

                def period(trial, full=full):
                    ramp = 9.8e-12 * 0.2 / (trial / 255 * full)
                    return ramp + 5e-6, ramp + 4e-6

                found.append({"fsel": fsel, "corner": corner, "iref": iref, "period": period})
    return found


def test_equation_scenarios():
    scenarios = equation_periods()
    assert len(scenarios) == 27
    assert {(s["fsel"], s["corner"], s["iref"]) for s in scenarios} == {
        (f, c, i) for f in (50, 150, 300) for c in ("tt", "ss", "ff") for i in (0.75e-9, 1e-9, 1.25e-9)}
    tables, special = logic_tb.build_tables(scenarios, CONSTANTS)
    assert len(tables) == 30
    assert all(not table.result.err for table in tables[:27])
    assert tables[27].result.err and tables[28].result.err
    assert tables[29].pins == 3 and tables[29].result == tables[19].result
    assert set(special) == set(logic_tb.SPECIAL_ORDER)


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
    scenarios = [{"fsel": fsel, "corner": "tt", "iref": 1e-9, "period": inverse(fsel, boundary)}
                 for fsel, boundary in ((50, 80.5), (150, 117.5), (300, 200.5))]
    outcome = logic_tb.run(tmp_path, scenarios)
    printed = capsys.readouterr().out
    assert (outcome.failures, outcome.reset_unknowns) == (0, 0), printed
    assert [outcome.results[i].code for i in range(3)] == [80, 117, 200]
    assert "failures = 0\n" in printed and "reset_unknowns = 0\n" in printed
