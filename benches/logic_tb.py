#!/usr/bin/env python3
"""Self-checking Icarus bench of the calibration logic around the model's oscillator."""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path
from typing import List, NamedTuple, Optional, Tuple

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.lib import circuit  # noqa: E402
from benches.lib.scenarios import check as check_oscillator, grid  # noqa: E402
from model import search  # noqa: E402

RTL = ROOT / "rtl" / "ligaf_cal.sv"
TESTBENCH = ROOT / "tests" / "rtl" / "ligaf_cal_model_tb.sv"
TABLE_FILE = "logic_tables.txt"
COMPILED = "ligaf_cal_model_tb.vvp"
LOG = "vvp.log"

FORMAT_VERSION = 1
COMPILE_TIMEOUT_S = 120
RUN_TIMEOUT_S = 900
NEVER = -1.0            # period written for an edge that never comes

SETTINGS = (50, 150, 300)
MAX_TABLES = 256        # as the testbench's


class BenchError(Exception):
    pass


def scenario_source():
    return grid(search.read_constants(RTL))


# TABLES AND EXPECTATIONS
class Table(NamedTuple):
    name: str
    pins: int                      # fsel pins driven in the testbench, 0..3
    lines: List[str]               # "trial steady_ns first_ns", trials 1..255
    periods: List[Tuple[float, float]]  # index trial: (steady_s, first_s) as written, inf for never
    result: search.Result


def ns_text(seconds: float) -> str:
    """A period in ns to the femtosecond, or -1 for an edge that never comes."""
    if math.isinf(seconds) and seconds > 0:
        return f"{NEVER:.6f}"
    return f"{seconds * 1e9:.6f}"


def from_ns_text(text: str) -> float:
    value = float(text)
    return math.inf if value == NEVER else value * 1e-9


def _pair(value, where: str) -> Tuple[float, float]:
    if value is None:
        return math.inf, math.inf
    if not isinstance(value, tuple) or len(value) != 2:
        raise BenchError(f"{where}: expected (steady_s, first_s) or None, got {value!r}")
    pair = []
    for x in value:
        x = float(x)
        if math.isnan(x) or x <= 0:
            raise BenchError(f"{where}: period {x!r} is not positive")
        # The synchroniser samples osc_out on the clock, so a toggle must last
        # more than two clock periods to be counted.
        if math.isfinite(x) and x <= 2 * search.CLOCK_S:
            raise BenchError(f"{where}: period {x:.3e} s is not longer than two clock periods")
        pair.append(x)
    return pair[0], pair[1]


def make_table(name: str, pins: int, period, constants: Optional[search.Constants] = None) -> Table:
    """The table as written, and search()'s answer for exactly those written values."""
    lines = []
    periods = [(math.inf, math.inf)]  # trial 0 is never raced
    for trial in range(1, 256):
        steady, first = _pair(period(trial), f"{name}, trial {trial}")
        steady_text, first_text = ns_text(steady), ns_text(first)
        lines.append(f"{trial} {steady_text} {first_text}")
        periods.append((from_ns_text(steady_text), from_ns_text(first_text)))
    result = search.search(lambda trial: periods[trial], pins, constants)
    return Table(name, pins, lines, periods, result)


def clearance_s(table: Table, constants: search.Constants) -> float:
    """Closest approach of an oscillator edge to a clock sample in the races that the search runs."""
    setting = search.setting_of(table.pins)
    window = (constants.target_cycles[setting] + constants.sync_stages) * search.CLOCK_S
    closest = math.inf
    for step in table.result.steps:
        steady, first = table.periods[step.trial]
        t = first
        while t < window:
            offset = t % search.CLOCK_S
            closest = min(closest, offset, search.CLOCK_S - offset)
            t += steady
    return closest


def check_scenarios(scenarios):
    names = set()
    for scenario in scenarios:
        if not isinstance(scenario, dict) or set(scenario) != {"name", "fsel", "oscillator"}:
            raise BenchError(f"scenario {scenario!r} is not a name, fsel and oscillator")
        name = scenario["name"]
        if not isinstance(name, str) or not name or name in names:
            raise BenchError(f"scenario name {name!r} is empty, not text or repeated")
        if scenario["fsel"] not in SETTINGS:
            raise BenchError(f"scenario {name}: fsel {scenario['fsel']!r} is not one of {SETTINGS} Hz")
        try:
            check_oscillator(scenario["oscillator"])
        except ValueError as error:
            raise BenchError(f"scenario {name}: {error}")
        names.add(name)


# Each special test takes the table at its setting whose search ends nearest
# to a multiple of the typical code, a slow or fast oscillator or a typical one.
SPECIAL_WANTS = {
    "restart_first": (150, 1.4),
    "restart_second": (150, 0.75),
    "reset_during": (50, 1.0),
    "reset_after": (50, 0.75),
    "fsel_change": (300, 1.4),
    "fsel_with_cal_en": (300, 0.75),
    "glitch": (150, 1.0),
}


def build_tables(scenarios, constants: search.Constants):
    """The scenarios' tables, then the bench's own cases, and the tables that the special tests use."""
    check_scenarios(scenarios)
    tables = [make_table(s["name"], search.setting_of(s["fsel"]), s["oscillator"].periods, constants)
              for s in scenarios]

    def find(fsel, times_typical):
        wanted = times_typical * constants.typical_code[search.setting_of(fsel)]
        usable = [index for index, s in enumerate(scenarios) if s["fsel"] == fsel
                  and not tables[index].result.err and len(tables[index].result.steps) >= 3]
        if not usable:
            raise BenchError(f"no scenario at {fsel} Hz whose search runs at least three steps")
        return min(usable, key=lambda index: abs(tables[index].result.code - wanted))

    # A stuck oscillator, one whose first edge comes after the race window at
    # every code, and fsel pins 3 (taken as 300 Hz) on a typical 300 Hz table.
    late = search.window_s(50, constants) + 1e-4
    typical_300 = find(300, 1.0)
    tables.append(make_table("stuck oscillator, 150 Hz", 1, lambda trial: None, constants))
    tables.append(make_table("slow oscillator, 50 Hz", 0, lambda trial: (late, late), constants))
    tables.append(make_table(f"fsel pins 3, {scenarios[typical_300]['name']}", 3,
                             scenarios[typical_300]["oscillator"].periods, constants))

    if len(tables) > MAX_TABLES:
        raise BenchError(f"{len(tables)} tables, the testbench holds {MAX_TABLES}")
    special = {name: find(*want) for name, want in SPECIAL_WANTS.items()}
    return tables, special


SPECIAL_ORDER = ("restart_first", "restart_second", "reset_during", "reset_after", "fsel_change",
                 "fsel_with_cal_en", "glitch")


def table_text(tables, special, constants: search.Constants) -> str:
    """The file that the testbench reads with $fscanf: keywords, then numbers."""
    out = [f"ligaf_logic_tables {FORMAT_VERSION}",
           "typical " + " ".join(str(code) for code in constants.typical_code),
           f"tables {len(tables)}",
           "special " + " ".join(str(special[name]) for name in SPECIAL_ORDER)]
    for index, table in enumerate(tables):
        result = table.result
        out.append(f"table {index} pins {table.pins} code {result.code} err {int(result.err)} "
                   f"time_ns {result.time_s * 1e9:.6f} steps {len(result.steps)}")
        out.extend(f"step {step.trial} {step.cycles}" for step in result.steps)
        out.extend(table.lines)
    out.append("end 12345")
    return "\n".join(out) + "\n"


# RUNNING AND READING
def tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def compile_bench(folder: Path) -> Path:
    compiled = folder / COMPILED
    compiled.unlink(missing_ok=True)
    try:
        run = subprocess.run([tool("iverilog"), "-g2012", "-s", "ligaf_cal_model_tb", "-o", str(compiled),
                              str(RTL), str(TESTBENCH)],
                             cwd=folder, capture_output=True, text=True, timeout=COMPILE_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"iverilog took over {COMPILE_TIMEOUT_S} s")
    (folder / "iverilog.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not compiled.exists():
        raise BenchError(f"iverilog failed:\n{run.stdout}{run.stderr}")
    return compiled


def run_bench(folder: Path, compiled: Path) -> str:
    try:
        run = subprocess.run([tool("vvp"), "-n", str(compiled), f"+tables={TABLE_FILE}"],
                             cwd=folder, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"vvp took over {RUN_TIMEOUT_S} s")
    (folder / LOG).write_text(run.stdout + ("\n--- stderr ---\n" + run.stderr if run.stderr else ""))
    if run.returncode != 0:
        raise BenchError(f"vvp exited with {run.returncode}:\n{run.stdout[-3000:]}{run.stderr[-3000:]}")
    if run.stderr.strip():
        raise BenchError(f"vvp wrote to stderr:\n{run.stderr[-3000:]}")
    return run.stdout


class Found(NamedTuple):
    code: int  # -1 where the output was unknown
    err: int
    done: int
    time_ns: float  # nan where the search did not end


class Outcome(NamedTuple):
    failures: int
    reset_unknowns: int
    fail_lines: List[str]
    results: dict  # table index -> Found


LINE_PATTERNS = {
    "fail": re.compile(r"FAIL(?: \(reset_unknowns\))?(?: at [0-9.]+ ms)?: \S.*"),
    "info": re.compile(r"info: .*"),
    "read": re.compile(r"tables read (\d+)"),
    # an unknown output prints as x or X (partly unknown) and is read as -1
    "result": re.compile(r"result (\d+) code (\d+|[xXzZ]) err ([01xXzZ]) done ([01xXzZ]) time_ns ([0-9.]+|none)"),
    "failures": re.compile(r"failures = (\d+)"),
    "reset_unknowns": re.compile(r"reset_unknowns = (\d+)"),
    "end": re.compile(r"end of bench"),
    "finish": re.compile(r"\S+:\d+: \$finish called at \d+ \(1fs\)"),
}


def parse(stdout: str, tables: int) -> Outcome:
    """Reads the testbench's output; anything unexpected or missing raises BenchError."""
    failures = unknowns = read = None
    fail_lines, results = [], {}
    ended = False
    for number, line in enumerate(stdout.splitlines(), 1):
        kind = next((k for k, p in LINE_PATTERNS.items() if p.fullmatch(line)), None)
        if kind is None:
            raise BenchError(f"vvp output line {number} is not the bench's: {line!r}")
        if ended and kind != "finish":
            raise BenchError(f"vvp output line {number} comes after the end of the bench: {line!r}")
        match = LINE_PATTERNS[kind].fullmatch(line)
        if kind == "fail":
            fail_lines.append(line)
        elif kind == "read":
            read = int(match.group(1))
        elif kind == "result":
            index = int(match.group(1))
            if index in results or not 0 <= index < tables:
                raise BenchError(f"vvp output line {number}: result for table {index} repeated or unknown")
            time_ns = math.nan if match.group(5) == "none" else float(match.group(5))
            code, err, done = (int(x) if x.isdigit() else -1 for x in match.group(2, 3, 4))
            results[index] = Found(code, err, done, time_ns)
        elif kind in ("failures", "reset_unknowns"):
            if (failures if kind == "failures" else unknowns) is not None:
                raise BenchError(f"vvp output line {number}: {kind} printed twice")
            if kind == "failures":
                failures = int(match.group(1))
            else:
                unknowns = int(match.group(1))
        elif kind == "end":
            ended = True

    if not ended or failures is None or unknowns is None:
        raise BenchError("the bench did not finish: no end line, failures or reset_unknowns")
    if read != tables:
        raise BenchError(f"the bench read {read} tables, {tables} were written")
    if sorted(results) != list(range(tables)):
        raise BenchError(f"results for {len(results)} of {tables} tables")
    checks = [line for line in fail_lines if not line.startswith("FAIL (reset_unknowns)")]
    if len(checks) != failures:
        raise BenchError(f"the bench counted {failures} failures but printed {len(checks)} FAIL lines")
    if unknowns and len(fail_lines) == len(checks):
        raise BenchError(f"the bench counted {unknowns} reset unknowns but printed no line for them")
    return Outcome(failures, unknowns, fail_lines, results)


def summary(tables, outcome: Outcome) -> List[str]:
    lines = []
    for index, table in enumerate(tables):
        expected, found = table.result, outcome.results[index]
        agrees = (found.code == expected.code and found.err == int(expected.err) and found.done == int(not expected.err)
                  and abs(found.time_ns * 1e-9 - expected.time_s) <= search.CLOCK_S)
        time_text = "none" if math.isnan(found.time_ns) else f"{found.time_ns * 1e-6:.3f}"
        code_text, err_text = (str(x) if x >= 0 else "x" for x in (found.code, found.err))
        lines.append(f"scenario {index} {table.name}: code {expected.code} expected, {code_text} found; "
                     f"cal_err {int(expected.err)}/{err_text}; time {expected.time_s * 1e3:.3f}/{time_text} ms"
                     f"{'' if agrees else '; DIFFERS'}")
    return lines


def run(folder: Path, scenarios) -> Outcome:
    started = time.monotonic()
    folder.mkdir(parents=True, exist_ok=True)
    constants = search.read_constants(RTL)
    tables, special = build_tables(scenarios, constants)
    (folder / TABLE_FILE).write_text(table_text(tables, special, constants))

    closest = min((clearance_s(t, constants) for t in tables if not t.result.err), default=math.inf)
    if closest < 1e-12:
        print(f"logic_tb: an oscillator edge lands {closest * 1e15:.1f} fs from a clock sample; "
              "the RTL and the model may split on rounding there", file=sys.stderr)

    compiled = compile_bench(folder)
    outcome = parse(run_bench(folder, compiled), len(tables))

    for line in outcome.fail_lines:
        print(line)
    for line in summary(tables, outcome):
        print(line)
    differ = sum(1 for line in summary(tables, outcome) if line.endswith("DIFFERS"))
    if differ and outcome.failures == 0:
        raise BenchError(f"{differ} scenarios differ from search() but the bench counted no failure")
    print(f"logic_tb: {len(tables)} searches from the tables, {differ} differing from search(); "
          f"closest edge to a clock sample {closest * 1e9:.3f} ns; {time.monotonic() - started:.1f} s")
    print(f"failures = {outcome.failures}")
    print(f"reset_unknowns = {outcome.reset_unknowns}")
    return outcome


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--dir", help="working folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("no working folder: give --dir or set SIGNOFF_DIR")
    run(Path(folder).resolve(), scenario_source())


if __name__ == "__main__":
    try:
        main()
        print(f"cpu_s = {circuit.processor_seconds():.1f}")
    except (BenchError, ValueError, OSError) as error:
        print(f"logic_tb failed: {error}", file=sys.stderr)
        sys.exit(1)
