// Background trim of the strobe delay from the decisions of skipped reference edges.

`timescale 1ps/1ps

module biome_trim (
  input  logic       clk,            // reference, acts on its falling edge
  input  logic       rst_n,
  input  logic       run,            // injection on, tracking, trim enabled
  input  logic       clear,          // loss of lock: clear the reversal counts, keep the code
  input  logic       reversal,       // the tracking decisions reversed at this edge
  input  logic       early,          // the sampler's decision of the rising edge just before
  input  logic       load,           // take load_code as the code
  input  logic [5:0] load_code,
  output logic [5:0] code,           // strobe delay trim code D
  output logic       skip,           // the next reference edge (R1) is not injected
  output logic       withhold,       // pump off over the edge in progress (R2); its decision is read at the next fall
  output logic       withhold_next,  // withhold after this edge, for the pump gain register
  output logic       stepped,        // one cycle: the code changed at this edge
  output logic       fail            // TRIM_FAIL
);

  localparam int TRACK_REVERSALS = 4;
  localparam int FAST_INTERVAL   = 16;
  localparam int SLOW_INTERVAL   = 256;
  localparam int TRIM_REVERSALS  = 8;
  localparam int COUNT_LIMIT     = 8;

  localparam logic [5:0] CODE_RESET = 6'd32;
  localparam logic [5:0] CODE_MAX   = 6'd63;
  localparam logic signed [4:0] COUNT_TOP = 5'(COUNT_LIMIT - 1);

  logic [2:0] track_count;           // tracking reversals, held at TRACK_REVERSALS
  logic [7:0] interval_count;        // falling edges since skip last rose
  logic [3:0] trim_count;            // trim reversals, held at TRIM_REVERSALS
  logic       direction_valid;
  logic       direction_up;          // direction of the last step request
  logic [8:0] code_sum;              // codes held at the trim reversals
  logic signed [4:0] updown;         // R2 decisions since the last step once settled

  logic       active;
  logic       armed;
  logic       settled;
  logic [7:0] interval_last;
  logic       start;
  logic       read;
  logic       reversing;
  logic       mean_edge;
  logic [8:0] mean_sum;
  logic [5:0] mean;
  logic       step;
  logic       at_end;
  logic [5:0] code_next;
  logic       fail_next;

  // SCHEDULE
  assign active   = run && !clear;
  assign armed    = track_count == 3'(TRACK_REVERSALS);
  assign settled  = trim_count == 4'(TRIM_REVERSALS);

  assign interval_last = settled ? 8'(SLOW_INTERVAL - 1) : 8'(FAST_INTERVAL - 1);
  assign start = active && (armed ? interval_count == interval_last
                                  : reversal && track_count == 3'(TRACK_REVERSALS - 1));

  assign withhold_next = active && skip;
  assign read          = active && withhold;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      track_count    <= '0;
      interval_count <= '0;
      skip           <= 1'b0;
      withhold       <= 1'b0;
    end else begin
      if (!active) track_count <= '0;
      else if (reversal && !armed) track_count <= track_count + 3'd1;

      if (!active || start) interval_count <= '0;
      else if (armed) interval_count <= interval_count + 8'd1;

      skip     <= start;
      withhold <= withhold_next;
    end
  end

  // STEP REQUEST
  // Until the trim has reversed TRIM_REVERSALS times every R2 decision is a
  // request; from then on a request needs COUNT_LIMIT more decisions one way
  // than the other.
  assign reversing = direction_valid && early != direction_up;
  assign mean_edge = read && !settled && reversing && trim_count == 4'(TRIM_REVERSALS - 1);
  assign mean_sum  = code_sum + 9'(code) + 9'(TRIM_REVERSALS / 2);
  assign mean      = 6'(mean_sum >> $clog2(TRIM_REVERSALS));

  always_comb begin
    if (!settled) step = read && !mean_edge;
    else if (early) step = read && updown == COUNT_TOP;
    else step = read && updown == -COUNT_TOP;
  end

  assign at_end = early ? code == CODE_MAX : code == '0;

  // CODE
  // A request past either end leaves the code there and raises fail, which
  // clears as soon as the trim moves the code again.
  always_comb begin
    code_next = code;
    if (mean_edge) code_next = mean;
    else if (step && !at_end) code_next = early ? code + 6'd1 : code - 6'd1;

    fail_next = fail;
    if (step && at_end) fail_next = 1'b1;
    else if (code_next != code) fail_next = 1'b0;

    if (load) begin
      code_next = load_code;
      fail_next = 1'b0;
    end
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code    <= CODE_RESET;
      fail    <= 1'b0;
      stepped <= 1'b0;
    end else begin
      code    <= code_next;
      fail    <= fail_next;
      stepped <= !load && code_next != code;
    end
  end

  // TRIM HISTORY
  // Kept while run is low, so the trim resumes at its rate; cleared only with
  // the reversal counts at loss of lock.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim_count      <= '0;
      direction_valid <= 1'b0;
      direction_up    <= 1'b0;
      code_sum        <= '0;
      updown          <= '0;
    end else if (clear) begin
      trim_count      <= '0;
      direction_valid <= 1'b0;
      code_sum        <= '0;
      updown          <= '0;
    end else if (read && !settled) begin
      direction_valid <= 1'b1;
      direction_up    <= early;
      if (reversing) begin
        trim_count <= trim_count + 4'd1;
        code_sum   <= code_sum + 9'(code);
      end
    end else if (read) begin
      if (step) updown <= '0;
      else updown <= early ? updown + 5'sd1 : updown - 5'sd1;
    end
  end

endmodule
