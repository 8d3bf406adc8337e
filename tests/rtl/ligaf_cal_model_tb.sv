`timescale 1ns / 1fs

// Self-checking bench of ligaf_cal around the model's oscillator.

module ligaf_cal_model_tb;

  localparam real CLOCK_NS       = 1.0e9 / 32768.0;
  localparam int  TIMEOUT_CYCLES = 6554;     // 200 ms for one search
  localparam real WATCHDOG_NS    = 30.0e9;   // the whole bench
  localparam int  MAX_TABLES     = 256;
  localparam int  MAX_STEPS      = 8;
  localparam int  MAX_RACES      = 16;
  localparam int  FORMAT_VERSION = 1;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cal_en = 1'b0;
  logic [1:0] fsel = 2'd1;
  logic       osc_level = 1'b0;
  wire        osc_out;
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

  initial begin
    #(WATCHDOG_NS);
    $display("error: watchdog, the bench ran past %0.1f s", WATCHDOG_NS / 1.0e9);
    $finish;
  end

  int checks = 0;
  int failures = 0;
  int reset_unknowns = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.3f ms: %s", $realtime / 1.0e6, what);
    end
  endtask

  function automatic int setting_of(input int pins);
    return pins == 3 ? 2 : pins;
  endfunction

  task automatic count_unknowns(input string when);
    logic [21:0] outputs;
    int          unknown;

    outputs = {code, trial, rng, osc_en, osc_run, cal_done, cal_err};
    unknown = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
    if (unknown != 0) $display("FAIL (reset_unknowns): %0d unknown or floating output bits %s", unknown, when);
    reset_unknowns += unknown;
  endtask

  // TABLES
  int  n_tables;
  int  typical[3];
  int  special[7];  // restart first, restart second, reset during, reset after, fsel change, fsel with cal_en, glitch
  int  t_pins[MAX_TABLES];
  int  t_code[MAX_TABLES];
  int  t_err[MAX_TABLES];
  int  t_steps[MAX_TABLES];
  real t_time_ns[MAX_TABLES];
  int  t_step_trial[MAX_TABLES * MAX_STEPS];
  int  t_step_cycles[MAX_TABLES * MAX_STEPS];
  real steady_ns[MAX_TABLES * 256];
  real first_ns[MAX_TABLES * 256];

  task automatic read_tables(input string path);
    int  file;
    int  n;
    int  a;
    int  b;
    int  index;
    real x;
    real y;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "no table file %s", path);
    n = $fscanf(file, " ligaf_logic_tables %d", a);
    if (n != 1 || a != FORMAT_VERSION) $fatal(1, "%s: not a version %0d table file", path, FORMAT_VERSION);
    n = $fscanf(file, " typical %d %d %d", typical[0], typical[1], typical[2]);
    if (n != 3) $fatal(1, "%s: no typical line", path);
    n = $fscanf(file, " tables %d", n_tables);
    if (n != 1 || n_tables < 1 || n_tables > MAX_TABLES) $fatal(1, "%s: bad table count", path);
    n = $fscanf(file, " special %d %d %d %d %d %d %d",
                special[0], special[1], special[2], special[3], special[4], special[5], special[6]);
    if (n != 7) $fatal(1, "%s: no special line", path);
    for (int i = 0; i < 7; i++)
      if (special[i] < 0 || special[i] >= n_tables) $fatal(1, "%s: special table %0d out of range", path, special[i]);

    for (int t = 0; t < n_tables; t++) begin
      n = $fscanf(file, " table %d pins %d code %d err %d time_ns %f steps %d",
                  index, t_pins[t], t_code[t], t_err[t], t_time_ns[t], t_steps[t]);
      if (n != 6 || index != t || t_pins[t] < 0 || t_pins[t] > 3 || t_steps[t] < 1 || t_steps[t] > MAX_STEPS)
        $fatal(1, "%s: table %0d header", path, t);
      for (int s = 0; s < t_steps[t]; s++) begin
        n = $fscanf(file, " step %d %d", a, b);
        if (n != 2) $fatal(1, "%s: table %0d step %0d", path, t, s);
        t_step_trial[t * MAX_STEPS + s]  = a;
        t_step_cycles[t * MAX_STEPS + s] = b;
      end
      steady_ns[t * 256] = -1.0;
      first_ns[t * 256]  = -1.0;
      for (int code_now = 1; code_now < 256; code_now++) begin
        n = $fscanf(file, " %d %f %f", a, x, y);
        if (n != 3 || a != code_now) $fatal(1, "%s: table %0d trial %0d", path, t, code_now);
        steady_ns[t * 256 + code_now] = x;
        first_ns[t * 256 + code_now]  = y;
      end
    end
    n = $fscanf(file, " end %d", a);
    if (n != 1 || a != 12345) $fatal(1, "%s: no end line", path);
    $fclose(file);
    $display("tables read %0d", n_tables);
  endtask

  // OSCILLATOR
  // The table in use is read when osc_run rises, at the trial code of that race.
  int      table_now = 0;
  int      release_count = 0;

  // osc_out toggles once a period and falls while the ramp is held, as the
  // latch of the two ramps does.
  assign osc_out = osc_level & osc_run & osc_en;

  always @(negedge osc_run) osc_level = 1'b0;

  // (No return in tasks: Icarus 12 refuses it.)
  task automatic oscillate(input int run, input int index, input realtime released);
    realtime next;
    bit      going;

    going = first_ns[index] >= 0.0;
    next  = released + first_ns[index];
    while (going) begin
      #(next - $realtime);
      going = run == release_count && osc_run && osc_en;
      if (going) begin
        osc_level = ~osc_level;
        going = steady_ns[index] >= 0.0;
        next  = next + steady_ns[index];
      end
    end
  endtask

  // RACE RECORDER
  // Trial code at each release and the race's length in clock cycles.
  int      races = 0;
  int      seen_trial[MAX_RACES];
  int      seen_cycles[MAX_RACES];
  realtime race_start;
  realtime osc_en_rise;
  realtime end_edge;

  always @(posedge osc_run) begin
    release_count++;
    race_start = $realtime;
    if (races < MAX_RACES) seen_trial[races] = trial;
    fork
      oscillate(release_count, table_now * 256 + trial, $realtime);
    join_none
  end

  always @(negedge osc_run)
    if (release_count > 0 && rst_n) begin
      if (races < MAX_RACES) seen_cycles[races] = $rtoi(($realtime - race_start) / CLOCK_NS + 0.5);
      races++;
    end

  always @(posedge osc_en) osc_en_rise = $realtime;
  always @(posedge cal_done or posedge cal_err) end_edge = $realtime;

  // MONITORS
  // Counted all along after the first reset, and checked once at the end.
  bit         watching = 1'b0;
  int         code_moves = 0;
  int         trial_moves = 0;
  int         run_without_en = 0;
  int         early_races = 0;
  int         unknown_edges = 0;
  int         both_flags = 0;
  realtime    trial_change = 0.0;
  logic [7:0] trial_last;
  logic       osc_run_last = 1'b0;

  always @(trial) trial_change = $realtime;

  always @(posedge osc_run)
    if (watching) begin
      if (!osc_en) run_without_en++;
      if ($realtime - trial_change < 2.0e6) early_races++;
    end

  always @(negedge clk)
    if (watching) begin
      if ((^{code, trial, rng, osc_en, osc_run, cal_done, cal_err}) === 1'bx) unknown_edges++;  // $isunknown of a concatenation reads 1 in Icarus 13
      if (osc_en && code !== typical[rng]) code_moves++;
      if (osc_run && osc_run_last && trial !== trial_last) trial_moves++;
      if (osc_run && !osc_en) run_without_en++;
      if (cal_done && cal_err) both_flags++;
      trial_last   = trial;
      osc_run_last = osc_run;
    end

  // SEARCHES
  int start_latency = 0;  // clock edges from cal_en rising to the search's start, from the first search

  // cal_en low for 8 cycles, then high 7 us after a clock edge. fsel takes
  // pins before that, or at the same instant as cal_en rises (together).
  task automatic start_search(input int index, input bit together, input string name,
                              output realtime taken, output bit started);
    int pins;

    pins      = t_pins[index];
    table_now = index;
    started   = 1'b0;
    taken     = 0.0;
    cal_en    = 1'b0;
    fsel      = together ? 2'((setting_of(pins) + 1) % 3) : 2'(pins);
    repeat (8) @(posedge clk);
    #7000;
    races  = 0;
    fsel   = 2'(pins);
    cal_en = 1'b1;
    for (int k = 1; k <= 6 && !started; k++) begin
      @(posedge clk);
      #1;
      if (osc_en) begin
        started = 1'b1;
        taken   = osc_en_rise;
        if (start_latency == 0) start_latency = k;
        check(k == start_latency, $sformatf("%s: search started %0d clock edges after cal_en, the first took %0d",
                                            name, k, start_latency));
      end
    end
    check(started, $sformatf("%s: no search within 6 clock edges of cal_en", name));
    if (started)
      check(!osc_run && !cal_done && !cal_err && trial == 8'h80 && code == typical[setting_of(pins)]
            && rng == setting_of(pins), $sformatf("%s: search starts with trial 128, the typical code, flags low", name));
  endtask

  // Waits for cal_done or cal_err and compares the search with search()'s.
  // The full searches (report) print a result line for benches/logic_tb.py.
  task automatic finish_search(input int index, input realtime taken, input string name, input bit report = 1'b0);
    int      pins;
    int      k;
    bit      ended;
    realtime spent;
    bit      steps_ok;
    string   steps_seen;
    string   steps_expected;
    logic [7:0] code_end;

    pins = t_pins[index];
    k = 0;
    while (!(cal_done || cal_err) && k < TIMEOUT_CYCLES) begin
      @(posedge clk);
      #1;
      k++;
    end
    ended = cal_done || cal_err;
    check(ended, $sformatf("%s: no cal_done or cal_err within 200 ms", name));
    if (!ended) begin
      if (report) $display("result %0d code %0d err %0d done %0d time_ns none", index, code, cal_err, cal_done);
    end else begin
      spent = end_edge - taken;
      check(code == t_code[index], $sformatf("%s: code %0d, search() gives %0d", name, code, t_code[index]));
      check(cal_err == t_err[index] && cal_done == !t_err[index],
            $sformatf("%s: cal_done %0d cal_err %0d, search() gives cal_err %0d", name, cal_done, cal_err, t_err[index]));
      check(spent - t_time_ns[index] <= CLOCK_NS && t_time_ns[index] - spent <= CLOCK_NS,
            $sformatf("%s: calibration took %0.4f ms, search() gives %0.4f ms", name, spent / 1.0e6, t_time_ns[index] / 1.0e6));

      steps_ok = races == t_steps[index];
      steps_seen = "";
      steps_expected = "";
      for (int s = 0; s < t_steps[index]; s++)
        steps_expected = {steps_expected, $sformatf(" %0d/%0d", t_step_trial[index * MAX_STEPS + s],
                                                   t_step_cycles[index * MAX_STEPS + s])};
      for (int s = 0; s < races && s < MAX_RACES; s++) begin
        steps_seen = {steps_seen, $sformatf(" %0d/%0d", seen_trial[s], seen_cycles[s])};
        if (s < t_steps[index])
          steps_ok &= seen_trial[s] == t_step_trial[index * MAX_STEPS + s]
                      && seen_cycles[s] == t_step_cycles[index * MAX_STEPS + s];
      end
      check(steps_ok, $sformatf("%s: races (trial/cycles)%s, search() gives%s", name, steps_seen, steps_expected));
      check(!osc_en && !osc_run && rng == setting_of(pins), $sformatf("%s: oscillator off, rng on the setting", name));

      if (report) $display("result %0d code %0d err %0d done %0d time_ns %0.6f", index, code, cal_err, cal_done, spent);
      else $display("info: %s: code %0d (search() %0d), cal_err %0d, %0.4f ms", name, code, t_code[index], cal_err, spent / 1.0e6);

      code_end = code;
      repeat (10) @(posedge clk);
      #1;
      check(code == code_end && (cal_done || cal_err) && !osc_en, $sformatf("%s: result held after the search", name));
    end
  endtask

  task automatic run_table(input int index, input bit report, input string name);
    realtime taken;
    bit      started;

    start_search(index, 1'b0, name, taken, started);
    if (started) finish_search(index, taken, name, report);
    else if (report) $display("result %0d code %0d err %0d done %0d time_ns none", index, code, cal_err, cal_done);
  endtask

  // Waits for the n-th release of the search under way, then a few cycles.
  task automatic into_race(input int n, input int cycles, input string name);
    int count;

    count = release_count;
    while (release_count < count + n && (osc_en || osc_run)) @(posedge clk);
    repeat (cycles) @(posedge clk);
    #7000;
    check(osc_en && osc_run && !cal_done && !cal_err, $sformatf("%s: search in race %0d", name, n));
  endtask

  task automatic check_idle(input int pins, input string name);
    check(code == typical[setting_of(pins)] && trial == code && rng == setting_of(pins)
          && !osc_en && !osc_run && !cal_done && !cal_err,
          $sformatf("%s: idle on fsel %0d's typical code %0d (code %0d trial %0d rng %0d osc_en %0d osc_run %0d cal_done %0d cal_err %0d)",
                    name, pins, typical[setting_of(pins)], code, trial, rng, osc_en, osc_run, cal_done, cal_err));
  endtask

  // TESTS
  task automatic test_restart();
    int      first;
    int      second;
    realtime taken;
    bit      started;
    string   name;

    first  = special[0];
    second = special[1];
    name   = $sformatf("restart (tables %0d then %0d)", first, second);
    start_search(first, 1'b0, name, taken, started);
    into_race(3, 2, name);
    cal_en = 1'b0;
    repeat (6) @(posedge clk);
    #1;
    check(osc_en && !cal_done && !cal_err, {name, ": cal_en falling leaves the search running"});

    // cal_en rises again: the search starts over from trial 128 on its start edge
    @(posedge clk);
    #7000;
    table_now = second;
    cal_en = 1'b1;
    repeat (start_latency) @(posedge clk);
    taken = $realtime;
    #1;
    races = 0;
    check(osc_en && !osc_run && trial == 8'h80 && !cal_done && !cal_err && code == typical[setting_of(t_pins[second])],
          {name, ": cal_en raised again starts the search over: trial 128, oscillator held, flags low"});
    finish_search(second, taken, name);
  endtask

  task automatic test_reset_during_search();
    int      during;
    int      after;
    realtime taken;
    bit      started;
    string   name;

    during = special[2];
    after  = special[3];
    name   = $sformatf("reset during a search (table %0d)", during);

    // cal_en low before rst_n rises: the logic stays idle
    start_search(during, 1'b0, name, taken, started);
    into_race(2, 5, name);
    #3333 rst_n = 1'b0;
    #1000;
    count_unknowns("1 us after rst_n fell during a search");
    check(code == typical[1] && trial == typical[1] && rng == 2'd1 && !osc_en && !osc_run && !cal_done && !cal_err,
          {name, ": reset values (150 Hz typical code, rng 1, oscillator off, flags low) while rst_n is low"});
    cal_en = 1'b0;
    repeat (3) @(posedge clk);
    #5000 rst_n = 1'b1;
    @(posedge clk);
    #1 count_unknowns("on the first clock edge after rst_n rose");
    repeat (7) @(posedge clk);
    #1000;
    count_unknowns("8 clock edges after rst_n rose");
    check_idle(t_pins[during], {name, ", cal_en low, 8 clock edges after reset"});
    repeat (330) @(posedge clk);
    check_idle(t_pins[during], {name, ", cal_en low, 10 ms after reset"});
    run_table(after, 1'b0, $sformatf("search after a reset (table %0d)", after));

    // cal_en held high through the reset: the logic sees it rise after reset and calibrates
    name = $sformatf("reset with cal_en high (tables %0d then %0d)", during, after);
    start_search(during, 1'b0, name, taken, started);
    into_race(4, 5, name);
    #3333 rst_n = 1'b0;
    #1000;
    count_unknowns("1 us after rst_n fell with cal_en high");
    check(code == typical[1] && trial == typical[1] && rng == 2'd1 && !osc_en && !osc_run && !cal_done && !cal_err,
          {name, ": reset values while rst_n is low"});
    table_now = after;
    repeat (3) @(posedge clk);
    #5000 rst_n = 1'b1;
    races = 0;
    started = 1'b0;
    for (int k = 1; k <= 10 && !started; k++) begin
      @(posedge clk);
      #1;
      started = osc_en;
    end
    check(started, {name, ": a search starts within 10 clock edges of reset"});
    if (started) finish_search(after, osc_en_rise, name);
  endtask

  task automatic test_fsel_change();
    int      index;
    int      other;
    realtime taken;
    bit      started;
    string   name;

    index = special[4];
    other = (setting_of(t_pins[index]) + 2) % 3;
    name  = $sformatf("fsel changed during a search (table %0d, to %0d)", index, other);
    start_search(index, 1'b0, name, taken, started);
    into_race(2, 10, name);
    fsel = 2'(other);
    repeat (6) @(posedge clk);
    #1000;
    check_idle(other, {name, ", 6 clock edges later"});
    #100.0e6;
    check_idle(other, {name, ", 100 ms later"});
  endtask

  task automatic test_fsel_with_cal_en();
    int      index;
    realtime taken;
    bit      started;
    string   name;

    index = special[5];
    name  = $sformatf("fsel changed with cal_en rising (table %0d)", index);
    start_search(index, 1'b1, name, taken, started);
    if (started) finish_search(index, taken, name);
  endtask

  // fsel differs on one clock edge only: it must not be taken.
  task automatic test_fsel_glitch();
    int      index;
    realtime taken;
    bit      started;
    string   name;

    index = special[6];
    name  = $sformatf("one-sample fsel glitch during a search (table %0d)", index);
    start_search(index, 1'b0, name, taken, started);
    into_race(2, 3, name);
    fsel = 2'((setting_of(t_pins[index]) + 1) % 3);
    @(posedge clk);
    #5000;
    fsel = 2'(t_pins[index]);
    repeat (6) @(posedge clk);
    #1;
    check(osc_en && !cal_done && !cal_err, {name, ": search still running 6 clock edges after the glitch"});
    finish_search(index, taken, name);
  endtask

  initial begin
    string path;

    if (!$value$plusargs("tables=%s", path)) $fatal(1, "need +tables=FILE");
    read_tables(path);

    // RESET TEST
    #100 rst_n = 1'b0;
    #1000;
    count_unknowns("1 us after rst_n fell");
    check(code == typical[1] && trial == typical[1] && rng == 2'd1 && !osc_en && !osc_run && !cal_done && !cal_err,
          "first reset: reset values while rst_n is low");
    repeat (3) @(posedge clk);
    #100 rst_n = 1'b1;
    watching = 1'b1;
    @(posedge clk);
    #1 count_unknowns("on the first clock edge after rst_n rose");
    repeat (7) @(posedge clk);
    #1000;
    count_unknowns("8 clock edges after rst_n rose");
    check_idle(fsel, "first reset, 8 clock edges after rst_n rose");

    // FULL SEARCHES FROM THE TABLES
    for (int t = 0; t < n_tables; t++) run_table(t, 1'b1, $sformatf("table %0d", t));

    // SEQUENCES
    test_restart();
    test_reset_during_search();
    test_fsel_change();
    test_fsel_with_cal_en();
    test_fsel_glitch();

    check(code_moves == 0, $sformatf("code left the typical code during a search on %0d clock edges", code_moves));
    check(trial_moves == 0, $sformatf("trial changed during a race on %0d clock edges", trial_moves));
    check(run_without_en == 0, $sformatf("osc_run high with osc_en low %0d times", run_without_en));
    check(early_races == 0, $sformatf("%0d races started within 2 ms of a trial change", early_races));
    check(unknown_edges == 0, $sformatf("unknown outputs on %0d clock edges after the first reset", unknown_edges));
    check(both_flags == 0, $sformatf("cal_done and cal_err high together on %0d clock edges", both_flags));

    $display("info: %0d checks, %0d failed", checks, failures);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("end of bench");
    $finish;
  end

endmodule
