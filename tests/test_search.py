import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from model import search
from model.search import CLOCK_S

ROOT = Path(__file__).resolve().parent.parent
CONSTANTS = search.read_constants()

# The bench reads one line a trial code, the steady and first period in ns,
# with -1 for an edge that never comes. Times are kept to whole femtoseconds
# and the clock period, 2^-15 s, is exact at that resolution.
RACE_BENCH = r"""
`timescale 1ns / 1fs

module race_tb;

  localparam real CLOCK_NS = 1.0e9 / 32768.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cal_en = 1'b0;
  logic [1:0] fsel = 2'd0;
  logic       osc_out = 1'b0;
  logic [7:0] code;
  logic [7:0] trial;
  logic [1:0] rng;
  logic       osc_en;
  logic       osc_run;
  logic       cal_done;
  logic       cal_err;

  ligaf_cal dut (.*);

  initial forever begin
    #15258.789062 clk = 1'b1;
    #15258.789063 clk = 1'b0;
  end

  real     period_ns[256];
  real     first_ns[256];
  int      release_count = 0;
  realtime taken;
  realtime released;

  task automatic oscillate(input int run, input int code_now);
    realtime next;

    if (first_ns[code_now] < 0.0) return;
    next = released + first_ns[code_now];
    forever begin
      #(next - $realtime);
      if (run != release_count || !osc_run) return;
      osc_out = ~osc_out;
      if (period_ns[code_now] < 0.0) return;
      next = next + period_ns[code_now];
    end
  endtask

  always @(posedge osc_en) taken = $realtime;

  always @(posedge osc_run) begin
    release_count++;
    released = $realtime;
    $display("release %0d", trial);
    fork
      oscillate(release_count, trial);
    join_none
  end

  always @(negedge osc_run)
    if (release_count > 0) $display("decide %0d", $rtoi(($realtime - released) / CLOCK_NS + 0.5));

  // osc_out toggles once a period and falls while the ramp is held
  always @(negedge osc_run) osc_out = 1'b0;

  initial begin
    string table_file;
    int    file;
    int    pins;

    if (!$value$plusargs("table=%s", table_file) || !$value$plusargs("fsel=%d", pins)) $fatal(1, "need +table= and +fsel=");
    file = $fopen(table_file, "r");
    if (file == 0) $fatal(1, "no table %s", table_file);
    for (int i = 0; i < 256; i++)
      if ($fscanf(file, "%f %f", period_ns[i], first_ns[i]) != 2) $fatal(1, "table line %0d", i);
    fsel = pins[1:0];

    #100000 rst_n = 1'b1;
    #200000 cal_en = 1'b1;
    fork
      wait (cal_done || cal_err);
      #150.0e6 $fatal(1, "no end of search");
    join_any
    #1000;
    $display("result %0d %0d %0d", code, cal_err, $rtoi(($realtime - 1000.0 - taken) / CLOCK_NS + 0.5));
    $finish;
  end

endmodule
"""


def femtoseconds(seconds):
    return round(seconds * 1e15) / 1e15


def quantised(law):
    def period(trial):
        value = law(trial)
        if value is None:
            return None
        steady, first = value if isinstance(value, tuple) else (value, value)
        return tuple(femtoseconds(x) if math.isfinite(x) else math.inf for x in (steady, first))
    return period


def clearance(period, fsel, trials):
    """Closest approach of an oscillator edge to a clock edge in the races run."""
    setting = search.setting_of(fsel)
    window = (CONSTANTS.target_cycles[setting] + CONSTANTS.sync_stages) * CLOCK_S
    closest = math.inf
    for trial in trials:
        value = period(trial)
        if value is None:
            continue
        steady, first = value
        t = first
        while t < window:
            offset = t % CLOCK_S
            closest = min(closest, offset, CLOCK_S - offset)
            t += steady
    return closest


@pytest.fixture(scope="module")
def race_bench(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    folder = tmp_path_factory.mktemp("race")
    source = folder / "race_tb.sv"
    source.write_text(RACE_BENCH)
    compiled = folder / "race_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(ROOT / "rtl" / "ligaf_cal.sv"), str(source)],
                   check=True, capture_output=True, text=True, timeout=60)
    return folder, compiled


def run_rtl(race_bench, period, fsel, name):
    folder, compiled = race_bench
    table = folder / f"{name}.txt"
    lines = []
    for trial in range(256):
        value = period(trial) if trial else (1.0, 1.0)
        if value is None:
            steady, first = -1.0, -1.0
        else:
            steady, first = (x * 1e9 if math.isfinite(x) else -1.0 for x in value)
        lines.append(f"{steady:.6f} {first:.6f}")
    table.write_text("\n".join(lines) + "\n")

    run = subprocess.run(["vvp", "-n", str(compiled), f"+table={table}", f"+fsel={search.setting_of(fsel)}"],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    trials = [int(x) for x in re.findall(r"^release (\d+)$", run.stdout, re.M)]
    decided = [int(x) for x in re.findall(r"^decide (\d+)$", run.stdout, re.M)]
    result = re.search(r"^result (\d+) (\d+) (\d+)$", run.stdout, re.M)
    assert result, run.stdout
    code, err, cycles = (int(x) for x in result.groups())
    return trials, decided, code, bool(err), cycles


# PERIOD LAWS
def inverse_law(fsel, boundary_code, first_extra_s=0.0):
    """Steady period K / trial, with the race boundary between two codes."""
    k = search.boundary_s(fsel, first_extra_s) * boundary_code
    return lambda trial: (k / trial, k / trial + first_extra_s)


def flipped_law(fsel, boundary_code):
    k = search.boundary_s(fsel) / boundary_code
    return lambda trial: k * trial


LAWS = {
    "inverse at 150 Hz": (150, inverse_law(150, 117.5, first_extra_s=1.234e-6)),
    "first period 1.5 T at 50 Hz": (50, lambda trial: (2.9e-3 * 100 / trial, 1.5 * 2.9e-3 * 100 / trial)),
    "uneven steps at 300 Hz": (300, lambda trial: (3.1e-4 * 90.3 / trial * (1 + 0.04 * math.sin(1.7 * trial)),
                                                   3.1e-4 * 90.3 / trial + 3.3e-6)),
    "edges merging at 150 Hz": (150, lambda trial: 0.7137 * CLOCK_S * 128 / trial),
    "two edges a clock at 150 Hz": (150, lambda trial: 0.5013 * CLOCK_S * 128 / trial),
    "period rising with code at 300 Hz": (300, lambda trial: flipped_law(300, 66.5)(trial) + 0.987e-6),
    "one edge only at 50 Hz": (50, lambda trial: (math.inf, 1.234567e-3)),
    "stuck at 150 Hz": (150, lambda trial: None),
}


@pytest.mark.parametrize("name", LAWS)
def test_search_matches_rtl(race_bench, name):
    fsel, law = LAWS[name]
    period = quantised(law)
    model = search.search(period, fsel)
    assert clearance(period, fsel, [step.trial for step in model.steps]) > 1e-12

    trials, decided, code, err, cycles = run_rtl(race_bench, period, fsel, re.sub(r"\W+", "_", name))

    assert [step.trial for step in model.steps] == trials
    assert [step.cycles for step in model.steps] == decided
    assert (model.code, model.err) == (code, err)
    assert round(model.time_s / CLOCK_S) == cycles


# KNOWN ANSWERS
@pytest.mark.parametrize("fsel", [0, 1, 2, 3])
@pytest.mark.parametrize("code", [32, 62, 100, 178, 255])
def test_boundary_between_codes_gives_lower_code(fsel, code):
    result = search.search(inverse_law(fsel, code + 0.5, first_extra_s=4e-6), fsel)
    assert result == (code, False, result.steps, result.time_s)
    assert len(result.steps) == 8
    assert [step.kept for step in result.steps] == [bool(code >> bit & 1) for bit in range(7, -1, -1)]


@pytest.mark.parametrize("fsel", [50, 150, 300])
def test_flipped_law_fails_known_answer(fsel):
    assert search.search(inverse_law(fsel, 100.5), fsel).code == 100
    assert search.search(flipped_law(fsel, 100.5), fsel).code != 100


def test_stuck_oscillator_keeps_typical_code():
    result = search.search(lambda trial: None, 1)
    setting = 1
    assert result.code == CONSTANTS.typical_code[setting]
    assert result.err
    assert [step.trial for step in result.steps] == [128]
    cycles = CONSTANTS.wait_cycles + CONSTANTS.settle_cycles + CONSTANTS.target_cycles[setting] + CONSTANTS.sync_stages
    assert result.time_s == pytest.approx(cycles * CLOCK_S)


def test_edge_after_window_counts_as_stuck():
    late = search.window_s(0) + 1e-4
    result = search.search(lambda trial: (late, late), 0)
    assert result.err and result.code == CONSTANTS.typical_code[0]


def test_window_and_settings():
    assert search.window_s(150) == CONSTANTS.target_cycles[1] / 32768
    assert search.setting_of(3) == search.setting_of(300) == 2
    with pytest.raises(ValueError):
        search.setting_of(100)


# RTL CONSTANTS
def edited_rtl(tmp_path, old, new):
    text = (ROOT / "rtl" / "ligaf_cal.sv").read_text()
    assert old in text
    path = tmp_path / "ligaf_cal.sv"
    path.write_text(text.replace(old, new))
    return path


def test_constants_read_from_rtl():
    assert CONSTANTS.edges == (3, 9, 18)
    assert CONSTANTS.sync_stages == 2
    assert all(0 < code < 256 for code in CONSTANTS.typical_code)


@pytest.mark.parametrize("old, new", [
    ("localparam int TARGET_CYCLES_150 = 186;", ""),
    ("TARGET_CYCLES_150 = 186;", "TARGET_CYCLES_150 = 18x6;"),
    ("TYPICAL_CODE_50  = 8'd100;", "TYPICAL_CODE_50  = 8'h64;"),
    ("TYPICAL_CODE_300 = 8'd107;", "TYPICAL_CODE_300 = 8'd300;"),
    ("localparam int EDGES_50  = 3;", "localparam int EDGES_50  = 3;\n  localparam int EDGES_50  = 4;"),
    ("localparam int SYNC_STAGES   = 2;", "localparam int SYNC_STAGES   = TWO;"),
])
def test_bad_rtl_constant_raises(tmp_path, old, new):
    with pytest.raises(ValueError):
        search.read_constants(edited_rtl(tmp_path, old, new))
