`timescale 1ns / 1ps

module ligaf_cal_tb;

  localparam real CLOCK_HALF_NS = 15258.789;
  localparam real CLOCK_NS      = 2.0 * CLOCK_HALF_NS;
  localparam real TIMEOUT_NS    = 120.0e6;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cal_en = 1'b0;
  logic [1:0] fsel = 2'd1;
  logic       osc_out = 1'b0;
  logic [7:0] code;
  logic [7:0] trial;
  logic [1:0] rng;
  logic       osc_en;
  logic       osc_run;
  logic       cal_done;
  logic       cal_err;

  ligaf_cal dut (.*);

  always #(CLOCK_HALF_NS) clk = ~clk;

  int passes = 0;
  int failures = 0;
  int reset_unknowns = 0;

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passes++;
    end else begin
      failures++;
      $display("FAIL at %0.3f ms: %s", $realtime / 1.0e6, what);
    end
  endtask

  // SETTING CONSTANTS
  function automatic int edges_of(input logic [1:0] pins);
    case (pins)
      2'd0:    return dut.EDGES_50;
      2'd1:    return dut.EDGES_150;
      default: return dut.EDGES_300;
    endcase
  endfunction

  function automatic int target_of(input logic [1:0] pins);
    case (pins)
      2'd0:    return dut.TARGET_CYCLES_50;
      2'd1:    return dut.TARGET_CYCLES_150;
      default: return dut.TARGET_CYCLES_300;
    endcase
  endfunction

  function automatic int typical_of(input logic [1:0] pins);
    case (pins)
      2'd0:    return dut.TYPICAL_CODE_50;
      2'd1:    return dut.TYPICAL_CODE_150;
      default: return dut.TYPICAL_CODE_300;
    endcase
  endfunction

  // BEHAVIOURAL OSCILLATOR
  // The period follows T = K / trial + delay, and the first flip comes one
  // period after the ramp is released, a fixed delay after osc_run rises.
  // osc_out toggles once a period and falls while the ramp is held.
  real osc_k_ns       = 1.0e8;
  real osc_delay_ns   = 2000.0;
  real osc_release_ns = 1000.0;
  bit  osc_stuck      = 1'b0;
  int  osc_release_count = 0;

  task automatic oscillate(input int run);
    realtime start;
    realtime next;
    real     period;
    int      flips;

    start  = $realtime;
    period = osc_k_ns / trial + osc_delay_ns;
    flips  = 0;
    #(osc_release_ns);
    while (osc_run && run == osc_release_count && !osc_stuck) begin
      flips++;
      next = start + osc_release_ns + flips * period;
      #(next - $realtime);
      if (osc_run && run == osc_release_count) osc_out = ~osc_out;
    end
  endtask

  always @(negedge osc_run) osc_out = 1'b0;

  always @(posedge osc_run) begin
    osc_release_count++;
    fork
      oscillate(osc_release_count);
    join_none
  end

  // SEQUENCE MONITOR
  // The filter's code must stay typical for the whole search, and a trial
  // code may change only while the ramp is held.
  realtime    cal_en_rise;
  realtime    trial_change;
  int         code_moves = 0;
  int         trial_moves = 0;
  logic [7:0] trial_last;
  logic       osc_run_last = 1'b0;

  always @(posedge cal_en) cal_en_rise = $realtime;
  always @(trial) trial_change = $realtime;

  always @(negedge clk) begin
    if (osc_en && code !== typical_of(rng)) begin
      if (code_moves == 0) $display("FAIL at %0.3f ms: code %0d moved during a search", $realtime / 1.0e6, code);
      code_moves++;
    end
    if (osc_run && osc_run_last && trial !== trial_last) trial_moves++;
    trial_last   = trial;
    osc_run_last = osc_run;
  end

  always @(posedge osc_run) begin
    check(osc_en, "osc_run rose with osc_en low");
    check($realtime - cal_en_rise >= 12.0e6, "race started within 12 ms of cal_en");
    check($realtime - trial_change >= 2.0e6, "race started within 2 ms of a trial change");
  end

  // REFERENCE
  // A trial is too fast when its M-th edge reaches the logic before target
  // cycle N, so the search ends on the largest trial whose period reaches the
  // boundary period below.
  function automatic real boundary_ns(input logic [1:0] pins);
    return (target_of(pins) * CLOCK_NS - osc_release_ns) / edges_of(pins) - osc_delay_ns;
  endfunction

  function automatic int expected_code(input logic [1:0] pins);
    int result;

    result = $rtoi(osc_k_ns / boundary_ns(pins));
    return result > 255 ? 255 : result;
  endfunction

  function automatic real k_for_code(input logic [1:0] pins, input real target);
    return target * boundary_ns(pins);
  endfunction

  // STIMULUS
  task automatic count_unknowns(input string when);
    logic [21:0] outputs;
    int          unknown;

    outputs = {code, trial, rng, osc_en, osc_run, cal_done, cal_err};
    unknown = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
    if (unknown != 0) $display("FAIL: %0d unknown output bits %s", unknown, when);
    reset_unknowns += unknown;
  endtask

  task automatic start_search(input logic [1:0] pins);
    cal_en = 1'b0;
    repeat (6) @(posedge clk);
    fsel = pins;
    #7000;
    cal_en = 1'b1;
    repeat (6) @(posedge clk);
    #1000;
    check(osc_en && !osc_run && !cal_done && !cal_err, "search started by cal_en");
    check(code == typical_of(pins) && rng == (pins == 2'd3 ? 2'd2 : pins), "typical code at the start of a search");
  endtask

  task automatic finish_search(output realtime duration);
    realtime start;

    start = $realtime;
    while (!(cal_done || cal_err) && $realtime - start < TIMEOUT_NS) @(posedge clk);
    duration = $realtime - cal_en_rise;
    repeat (2) @(posedge clk);
  endtask

  task automatic check_search(input logic [1:0] pins, input string name);
    realtime duration;
    int      expected;

    expected = expected_code(pins);
    finish_search(duration);

    $display("%s: fsel=%0d code=%0d expected=%0d time=%0.2f ms", name, pins, code, expected, duration / 1.0e6);
    check(cal_done && !cal_err, {name, ": cal_done without cal_err"});
    check(code == expected, $sformatf("%s: code %0d, expected %0d", name, code, expected));
    check(rng == (pins == 2'd3 ? 2'd2 : pins), {name, ": rng follows fsel"});
    check(!osc_en && !osc_run, {name, ": oscillator off at the end"});
    check(duration < 100.0e6, $sformatf("%s: search took %0.2f ms", name, duration / 1.0e6));  // calibration-time limit
  endtask

  task automatic run_search(input logic [1:0] pins, input string name);
    start_search(pins);
    check_search(pins, name);
  endtask

  task automatic run_stuck(input logic [1:0] pins, input string name);
    realtime duration;

    start_search(pins);
    finish_search(duration);
    $display("%s: fsel=%0d code=%0d cal_err=%0d time=%0.2f ms", name, pins, code, cal_err, duration / 1.0e6);
    check(cal_err && !cal_done, {name, ": cal_err without cal_done"});
    check(code == typical_of(pins), {name, ": typical code kept"});
    check(!osc_en && !osc_run, {name, ": oscillator off after the error"});
    check(duration < 20.0e6, {name, ": error raised after the first step"});
  endtask

  real targets[6] = '{30.5, 62.5, 100.5, 141.5, 178.5, 255.5};
  real releases[6] = '{300.0, 1000.0, 4700.0, 12000.0, 25000.0, 600.0};

  initial begin
    #100 rst_n = 1'b0;

    // RESET
    #1000 count_unknowns("during reset");
    check(code == typical_of(2'd1) && rng == 2'd1, "typical code during reset");
    repeat (3) @(posedge clk);
    #100 rst_n = 1'b1;
    repeat (6) @(posedge clk);
    #1000 count_unknowns("after reset");
    check(code == typical_of(fsel) && !osc_en && !osc_run && !cal_done && !cal_err, "idle after reset");

    // SEARCH AT EVERY SETTING
    for (int pins = 0; pins < 3; pins++)
      for (int i = 0; i < 6; i++) begin
        osc_release_ns = releases[i];
        osc_k_ns = k_for_code(pins[1:0], targets[i]);
        run_search(pins[1:0], $sformatf("fsel %0d target %0.1f", pins, targets[i]));
      end
    osc_release_ns = 1000.0;

    // FSEL 3 AS 300 HZ
    osc_k_ns = k_for_code(2'd2, 120.5);
    run_search(2'd3, "fsel 3");

    // FSEL CHANGE AFTER A SEARCH
    check(code != typical_of(2'd2), "calibrated code differs from typical before the fsel change");
    fsel = 2'd0;
    repeat (5) @(posedge clk);
    #1000;
    check(code == typical_of(2'd0) && trial == code && rng == 2'd0 && !cal_done, "typical code after an fsel change");

    // FSEL CHANGED WITH CAL_EN
    osc_k_ns = k_for_code(2'd1, 133.5);
    cal_en = 1'b0;
    repeat (6) @(posedge clk);
    #7000;
    fsel = 2'd1;
    cal_en = 1'b1;
    check_search(2'd1, "fsel changed with cal_en");

    // FSEL CHANGED DURING A SEARCH
    osc_k_ns = k_for_code(2'd2, 87.5);
    start_search(2'd2);
    #30.0e6;
    fsel = 2'd0;
    repeat (5) @(posedge clk);
    #1000;
    check(code == typical_of(2'd0) && trial == code && rng == 2'd0, "typical code after fsel changed during a search");
    check(!osc_en && !osc_run && !cal_done && !cal_err, "search abandoned when fsel changed");
    #80.0e6;
    check(code == typical_of(2'd0) && !osc_en && !cal_done && !cal_err, "no result after an abandoned search");

    // STUCK AND SLOW OSCILLATOR
    osc_stuck = 1'b1;
    run_stuck(2'd1, "stuck oscillator");
    osc_stuck = 1'b0;
    osc_k_ns = 128.0 * (target_of(2'd0) * CLOCK_NS + 1.0e5);
    run_stuck(2'd0, "slow oscillator");

    // RESTART BY CAL_EN
    osc_k_ns = k_for_code(2'd0, 80.5);
    start_search(2'd0);
    #30.0e6;
    check(osc_en && !cal_done, "search under way before the restart");
    osc_k_ns = k_for_code(2'd0, 160.5);
    start_search(2'd0);
    check(trial == 8'h80, "first trial code after the restart");
    check_search(2'd0, "restart by cal_en");

    // RESET DURING A SEARCH
    osc_k_ns = k_for_code(2'd1, 70.5);
    start_search(2'd1);
    #40.0e6;
    check(osc_en, "search under way before the reset");
    rst_n = 1'b0;
    #1000 count_unknowns("after a reset during a search");
    check(code == typical_of(2'd1) && !osc_en && !osc_run && !cal_done && !cal_err, "reset during a search");
    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    osc_k_ns = k_for_code(2'd1, 210.5);
    run_search(2'd1, "search after a reset");

    check(code_moves == 0, $sformatf("code moved during a search on %0d clock edges", code_moves));
    check(trial_moves == 0, $sformatf("trial moved during a race %0d times", trial_moves));

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("%0d passed, %0d failed", passes, failures + (reset_unknowns != 0));
    $finish;
  end

endmodule
