// Start-up search of the filter's DAC code by racing the replica oscillator against the 32.768 kHz clock.

module ligaf_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic [1:0] fsel,
    input  logic       osc_out,
    output logic [7:0] code,
    output logic [1:0] rng,
    output logic       osc_en,
    output logic       osc_run,
    output logic       cal_done,
    output logic       cal_err
);

  // SETTING CONSTANTS
  // Typical codes, edge counts and windows are set from a typical-corner
  // transistor run; keep model/search.py in step with them.
  localparam logic [7:0] TYPICAL_50  = 8'd100;
  localparam logic [7:0] TYPICAL_150 = 8'd100;
  localparam logic [7:0] TYPICAL_300 = 8'd100;

  localparam int EDGES_50  = 3;
  localparam int EDGES_150 = 9;
  localparam int EDGES_300 = 18;

  localparam int WINDOW_50  = 179;
  localparam int WINDOW_150 = 179;
  localparam int WINDOW_300 = 179;

  // SEQUENCE TIMING, IN CLOCK CYCLES
  localparam int WAIT_CYCLES   = 328;  // 10 ms
  localparam int SETTLE_CYCLES = 66;   // 2 ms
  localparam int SYNC_LATENCY  = 2;    // osc_div capture to edge count

  localparam int MAX_EDGES  = EDGES_50 > EDGES_150 ? (EDGES_50 > EDGES_300 ? EDGES_50 : EDGES_300)
                                                   : (EDGES_150 > EDGES_300 ? EDGES_150 : EDGES_300);
  localparam int MAX_WINDOW = WINDOW_50 > WINDOW_150 ? (WINDOW_50 > WINDOW_300 ? WINDOW_50 : WINDOW_300)
                                                     : (WINDOW_150 > WINDOW_300 ? WINDOW_150 : WINDOW_300);
  localparam int MAX_COUNT  = WAIT_CYCLES > MAX_WINDOW + SYNC_LATENCY ? WAIT_CYCLES : MAX_WINDOW + SYNC_LATENCY;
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
      2'd0:    return TYPICAL_50;
      2'd1:    return TYPICAL_150;
      default: return TYPICAL_300;
    endcase
  endfunction

  function automatic logic [EDGE_BITS-1:0] edges_of(input logic [1:0] setting);
    case (setting)
      2'd0:    return EDGE_BITS'(EDGES_50);
      2'd1:    return EDGE_BITS'(EDGES_150);
      default: return EDGE_BITS'(EDGES_300);
    endcase
  endfunction

  function automatic logic [TIMER_BITS-1:0] window_of(input logic [1:0] setting);
    case (setting)
      2'd0:    return TIMER_BITS'(WINDOW_50);
      2'd1:    return TIMER_BITS'(WINDOW_150);
      default: return TIMER_BITS'(WINDOW_300);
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
  logic [2:0] cal_en_sync;  // two stages, then the previous value
  logic [1:0] fsel_meta;
  logic [1:0] fsel_sync;
  logic       cal_start;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      cal_en_sync <= 3'b000;
      fsel_meta   <= 2'd1;
      fsel_sync   <= 2'd1;
    end else begin
      cal_en_sync <= {cal_en_sync[1:0], cal_en};
      fsel_meta   <= fsel;
      fsel_sync   <= setting_of(fsel_meta);
    end

  assign cal_start = cal_en_sync[1] & ~cal_en_sync[2];

  // OSCILLATOR DIVIDER
  // This flop is clocked by osc_out and cleared by osc_run, so a pulse much
  // shorter than a clock period still leaves a level for the synchroniser.
  logic osc_div;

  always_ff @(posedge osc_out or negedge osc_run)
    if (!osc_run) osc_div <= 1'b0;
    else          osc_div <= ~osc_div;

  logic [2:0] div_sync;  // two stages, then the previous value
  logic       div_edge;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) div_sync <= 3'b000;
    else             div_sync <= {div_sync[1:0], osc_div};

  assign div_edge = div_sync[1] ^ div_sync[2];

  // SEARCH
  state_t                state;
  logic [1:0]            setting;
  logic [7:0]            trial_bit;
  logic [TIMER_BITS-1:0] timer;
  logic [EDGE_BITS-1:0]  edges;

  logic [EDGE_BITS-1:0]  edges_next;
  logic                  race_lost;
  logic                  race_held;
  logic [7:0]            code_decided;

  assign edges_next   = edges + EDGE_BITS'(div_edge);
  assign race_lost    = edges_next >= edges_of(setting);
  assign race_held    = timer == window_of(setting) + TIMER_BITS'(SYNC_LATENCY - 1);
  assign code_decided = race_lost ? (code & ~trial_bit) : code;
  assign rng          = setting;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      state     <= IDLE;
      setting   <= 2'd1;
      code      <= TYPICAL_150;
      trial_bit <= 8'd0;
      timer     <= '0;
      edges     <= '0;
      osc_en    <= 1'b0;
      osc_run   <= 1'b0;
      cal_done  <= 1'b0;
      cal_err   <= 1'b0;
    end else if (cal_start) begin
      state    <= WAIT;
      setting  <= fsel_sync;
      code     <= typical_of(fsel_sync);
      timer    <= '0;
      osc_en   <= 1'b1;
      osc_run  <= 1'b0;
      cal_done <= 1'b0;
      cal_err  <= 1'b0;
    end else begin
      case (state)
        IDLE:
          if (fsel_sync != setting) begin
            setting  <= fsel_sync;
            code     <= typical_of(fsel_sync);
            cal_done <= 1'b0;
            cal_err  <= 1'b0;
          end

        WAIT:
          if (timer == TIMER_BITS'(WAIT_CYCLES - 1)) begin
            state     <= SETTLE;
            code      <= 8'h80;
            trial_bit <= 8'h80;
            timer     <= '0;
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

            if (trial_bit == 8'h80 && edges_next == '0) begin
              state    <= IDLE;
              code     <= typical_of(setting);
              osc_en   <= 1'b0;
              cal_err  <= 1'b1;
            end else if (trial_bit[0]) begin
              state    <= IDLE;
              code     <= code_decided;
              osc_en   <= 1'b0;
              cal_done <= 1'b1;
            end else begin
              state     <= SETTLE;
              code      <= code_decided | (trial_bit >> 1);
              trial_bit <= trial_bit >> 1;
            end
          end
        end
      endcase
    end

endmodule
