// Start-up search of the filter's DAC code by racing the replica oscillator against the 32.768 kHz clock.

module ligaf_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic [1:0] fsel,
    input  logic       osc_out,
    output logic [7:0] code,
    output logic [7:0] trial,
    output logic [1:0] rng,
    output logic       osc_en,
    output logic       osc_run,
    output logic       cal_done,
    output logic       cal_err
);

  // SETTINGS
  // model/search.py reads these lines, so keep each one as NAME = VALUE;
  // Typical codes and targets are from the targets bench at tt with two ramps
  // in alternation and the driven DAC line (s1 extracted, the rest schematic,
  // make targets): codes 100.39, 103.89 and 106.83, targets 185.25, 185.64
  // and 187.05 cycles.
  localparam logic [7:0] TYPICAL_CODE_50  = 8'd100;
  localparam logic [7:0] TYPICAL_CODE_150 = 8'd104;
  localparam logic [7:0] TYPICAL_CODE_300 = 8'd107;
  localparam int TARGET_CYCLES_50  = 185;
  localparam int TARGET_CYCLES_150 = 186;
  localparam int TARGET_CYCLES_300 = 187;
  localparam int EDGES_50  = 3;
  localparam int EDGES_150 = 9;
  localparam int EDGES_300 = 18;

  // SEQUENCE, IN CLOCK CYCLES
  localparam int WAIT_CYCLES   = 328;  // 10 ms
  localparam int SETTLE_CYCLES = 66;   // 2 ms
  localparam int SYNC_STAGES   = 2;

  localparam int MAX_EDGES  = EDGES_50 > EDGES_150 ? (EDGES_50 > EDGES_300 ? EDGES_50 : EDGES_300)
                                                   : (EDGES_150 > EDGES_300 ? EDGES_150 : EDGES_300);
  localparam int MAX_TARGET = TARGET_CYCLES_50 > TARGET_CYCLES_150
                              ? (TARGET_CYCLES_50 > TARGET_CYCLES_300 ? TARGET_CYCLES_50 : TARGET_CYCLES_300)
                              : (TARGET_CYCLES_150 > TARGET_CYCLES_300 ? TARGET_CYCLES_150 : TARGET_CYCLES_300);
  localparam int MAX_COUNT  = WAIT_CYCLES > MAX_TARGET + SYNC_STAGES ? WAIT_CYCLES : MAX_TARGET + SYNC_STAGES;
  localparam int TIMER_BITS = $clog2(MAX_COUNT + 1);
  localparam int EDGE_BITS  = $clog2(MAX_EDGES + 1);

  typedef enum logic [1:0] {
    IDLE,
    WAIT,
    SETTLE,
    RACE
  } state_t;

  function automatic logic [1:0] setting_of(input logic [1:0] pins);
    return (pins == 2'd3) ? 2'd2 : pins;
  endfunction

  function automatic logic [7:0] typical_of(input logic [1:0] setting);
    case (setting)
      2'd0:    return TYPICAL_CODE_50;
      2'd1:    return TYPICAL_CODE_150;
      default: return TYPICAL_CODE_300;
    endcase
  endfunction

  function automatic logic [EDGE_BITS-1:0] edges_of(input logic [1:0] setting);
    case (setting)
      2'd0:    return EDGE_BITS'(EDGES_50);
      2'd1:    return EDGE_BITS'(EDGES_150);
      default: return EDGE_BITS'(EDGES_300);
    endcase
  endfunction

  function automatic logic [TIMER_BITS-1:0] target_of(input logic [1:0] setting);
    case (setting)
      2'd0:    return TIMER_BITS'(TARGET_CYCLES_50);
      2'd1:    return TIMER_BITS'(TARGET_CYCLES_150);
      default: return TIMER_BITS'(TARGET_CYCLES_300);
    endcase
  endfunction

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       rst_sync_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign rst_sync_n = reset_sync[1];

  // INPUT SYNCHRONISERS
  // fsel is taken only after two equal samples, because a change of both pins
  // could otherwise pass through a third setting. cal_en has one stage more to
  // match, and fsel may then change together with cal_en's rising edge.
  logic [3:0] cal_en_sync;
  logic [1:0] fsel_meta;
  logic [1:0] fsel_sample;
  logic [1:0] fsel_stable;
  logic       cal_start;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      cal_en_sync <= 4'b0000;
      fsel_meta   <= 2'd1;
      fsel_sample <= 2'd1;
      fsel_stable <= 2'd1;
    end else begin
      cal_en_sync <= {cal_en_sync[2:0], cal_en};
      fsel_meta   <= fsel;
      fsel_sample <= fsel_meta;
      if (fsel_sample == fsel_meta) fsel_stable <= setting_of(fsel_sample);
    end

  assign cal_start = cal_en_sync[2] & ~cal_en_sync[3];

  // OSCILLATOR
  // osc_out toggles once a ramp and stays low while the ramp is held, so each
  // of its edges after the synchroniser is one period.
  logic [SYNC_STAGES:0] osc_sync;  // last stage holds the previous sample
  logic                 osc_edge;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) osc_sync <= '0;
    else             osc_sync <= {osc_sync[SYNC_STAGES-1:0], osc_out};

  assign osc_edge = osc_sync[SYNC_STAGES] ^ osc_sync[SYNC_STAGES-1];

  // SEARCH
  // The race window stays open SYNC_STAGES cycles past the target to count an
  // edge that reached the synchroniser before the target cycle.
  state_t                state;
  logic [1:0]            setting;
  logic [7:0]            trial_bit;
  logic [TIMER_BITS-1:0] timer;
  logic [EDGE_BITS-1:0]  edges;

  logic [EDGE_BITS-1:0]  edges_next;
  logic                  race_lost;
  logic                  race_held;
  logic [7:0]            trial_decided;

  assign edges_next    = edges + EDGE_BITS'(osc_edge);
  assign race_lost     = edges_next >= edges_of(setting);
  assign race_held     = timer == target_of(setting) + TIMER_BITS'(SYNC_STAGES - 1);
  assign trial_decided = race_lost ? (trial & ~trial_bit) : trial;
  assign rng           = setting;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      state     <= IDLE;
      setting   <= 2'd1;
      code      <= TYPICAL_CODE_150;
      trial     <= TYPICAL_CODE_150;
      trial_bit <= 8'd0;
      timer     <= '0;
      edges     <= '0;
      osc_en    <= 1'b0;
      osc_run   <= 1'b0;
      cal_done  <= 1'b0;
      cal_err   <= 1'b0;
    end else if (cal_start) begin  // also restarts a search under way
      state     <= WAIT;
      setting   <= fsel_stable;
      code      <= typical_of(fsel_stable);
      trial     <= 8'h80;
      trial_bit <= 8'h80;
      timer     <= '0;
      edges     <= '0;
      osc_en    <= 1'b1;
      osc_run   <= 1'b0;
      cal_done  <= 1'b0;
      cal_err   <= 1'b0;
    end else if (fsel_stable != setting) begin  // abandons a search under way
      state    <= IDLE;
      setting  <= fsel_stable;
      code     <= typical_of(fsel_stable);
      trial    <= typical_of(fsel_stable);
      osc_en   <= 1'b0;
      osc_run  <= 1'b0;
      cal_done <= 1'b0;
      cal_err  <= 1'b0;
    end else begin
      case (state)
        WAIT:
          if (timer == TIMER_BITS'(WAIT_CYCLES - 1)) begin
            state <= SETTLE;
            timer <= '0;
          end else begin
            timer <= timer + 1'b1;
          end

        SETTLE:
          if (timer == TIMER_BITS'(SETTLE_CYCLES - 1)) begin
            state   <= RACE;
            osc_run <= 1'b1;
            timer   <= '0;
            edges   <= '0;
          end else begin
            timer <= timer + 1'b1;
          end

        RACE: begin
          edges <= edges_next;
          timer <= timer + 1'b1;

          if (race_lost || race_held) begin
            osc_run <= 1'b0;
            timer   <= '0;

            if (trial_bit[7] && edges_next == '0) begin
              state   <= IDLE;
              trial   <= code;
              osc_en  <= 1'b0;
              cal_err <= 1'b1;
            end else if (trial_bit[0]) begin
              state    <= IDLE;
              code     <= trial_decided;
              trial    <= trial_decided;
              osc_en   <= 1'b0;
              cal_done <= 1'b1;
            end else begin
              state     <= SETTLE;
              trial     <= trial_decided | (trial_bit >> 1);
              trial_bit <= trial_bit >> 1;
            end
          end
        end

        default: ;
      endcase
    end

endmodule
