// Control logic of the biome-pulse MDLL, clocked on the falling edge of the reference.

`timescale 1ps/1ps

module biome_ctrl (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        fb,            // divider output, a clock of its own
  input  logic        start_locked,  // strap, low in the product
  input  logic        in_win,
  input  logic        early,
  input  logic        vc_hi,
  input  logic        vc_lo,
  input  logic        psel,          // APB, synchronous to the reference
  input  logic        penable,
  input  logic        pwrite,
  input  logic [3:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  output logic        preset,
  output logic        ring_hold,
  output logic        inj_en,
  output logic        cp_mode,
  output logic        skip,
  output logic [1:0]  cp_gain,
  output logic        lock,
  output logic [4:0]  band,
  output logic [4:0]  ndiv,
  output logic [5:0]  trim,
  output logic [3:0]  state
);

  logic [1:0]  reset_sync;
  logic        reset_n;

  logic        enable;
  logic        trim_enable;
  logic [1:0]  gain_mode;
  logic        band_override;
  logic [4:0]  band_value;
  logic        trim_override;
  logic [5:0]  trim_value;
  logic        trim_write;
  logic [7:0]  loss_count;

  logic        search;
  logic        search_done;
  logic        search_stall;
  logic        search_fail;
  logic [4:0]  search_band;
  logic [11:0] fb_count;
  logic        band_fail;
  logic        lock_fail;

  logic        lose;
  logic        leaving;
  logic        reversal;
  logic        first_reversal;
  logic        same_decision;
  logic        slewing;
  logic        steady;
  logic        acquiring;
  logic        pulling;

  logic        trim_run;
  logic        withhold;
  logic        withhold_next;
  logic        trim_step;
  logic        trim_fail;

  // RESET
  // Asserted at once, released on the second falling edge.
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // REGISTERS
  biome_regs regs (
    .clk           (ref_clk),
    .rst_n         (reset_n),
    .psel          (psel),
    .penable       (penable),
    .pwrite        (pwrite),
    .paddr         (paddr),
    .pwdata        (pwdata),
    .prdata        (prdata),
    .pready        (pready),
    .enable        (enable),
    .ndiv          (ndiv),
    .trim_enable   (trim_enable),
    .gain_mode     (gain_mode),
    .band_override (band_override),
    .band_value    (band_value),
    .trim_override (trim_override),
    .trim_value    (trim_value),
    .trim_write    (trim_write),
    .loss_count    (loss_count),
    .state         (state),
    .lock          (lock),
    .trim_fail     (trim_fail),
    .band_fail     (band_fail),
    .lock_fail     (lock_fail),
    .lose          (lose),
    .band          (band),
    .trim          (trim)
  );

  // SEQUENCER
  biome_seq seq (
    .clk            (ref_clk),
    .rst_n          (reset_n),
    .enable         (enable),
    .start_locked   (start_locked),
    .band_given     (band_override),
    .in_win         (in_win),
    .early          (early),
    .lose           (lose),
    .search_done    (search_done),
    .search_stall   (search_stall),
    .search_fail    (search_fail),
    .withhold_next  (withhold_next),
    .withhold       (withhold),
    .gain_mode      (gain_mode),
    .preset         (preset),
    .ring_hold      (ring_hold),
    .search         (search),
    .inj_en         (inj_en),
    .cp_mode        (cp_mode),
    .cp_gain        (cp_gain),
    .state          (state),
    .band_fail      (band_fail),
    .lock_fail      (lock_fail),
    .leaving        (leaving),
    .reversal       (reversal),
    .first_reversal (first_reversal),
    .same_decision  (same_decision),
    .slewing        (slewing),
    .steady         (steady),
    .acquiring      (acquiring),
    .pulling        (pulling)
  );

  // BAND SEARCH
  biome_fb_count fb_counter (
    .fb    (fb),
    .clk   (ref_clk),
    .rst_n (reset_n),
    .count (fb_count)
  );

  biome_band band_search (
    .clk      (ref_clk),
    .rst_n    (reset_n),
    .run      (search),
    .fb_count (fb_count),
    .band     (search_band),
    .done     (search_done),
    .stall    (search_stall),
    .fail     (search_fail)
  );

  assign band = band_override ? band_value : search_band;

  // LOCK DETECTION
  biome_lock lock_detect (
    .clk            (ref_clk),
    .rst_n          (reset_n),
    .in_win         (in_win),
    .vc_hi          (vc_hi),
    .vc_lo          (vc_lo),
    .tracking       (inj_en),
    .acquiring      (acquiring),
    .pulling        (pulling),
    .gain           (cp_gain),
    .leaving        (leaving),
    .trim_step      (trim_step),
    .reversal       (reversal),
    .first_reversal (first_reversal),
    .same_decision  (same_decision),
    .slewing        (slewing),
    .lose           (lose),
    .lock           (lock)
  );

  // BACKGROUND TRIM
  // The trim reads only while the loop tracks at low gain, because a reading taken
  // while the loop still slews walks the code the wrong way.
  assign trim_run = steady && trim_enable && !trim_override;

  biome_trim strobe_trim (
    .clk           (ref_clk),
    .rst_n         (reset_n),
    .run           (trim_run),
    .clear         (lose),
    .reversal      (reversal),
    .early         (early),
    .load          (trim_override || trim_write),
    .load_code     (trim_value),
    .code          (trim),
    .skip          (skip),
    .withhold      (withhold),
    .withhold_next (withhold_next),
    .stepped       (trim_step),
    .fail          (trim_fail)
  );

endmodule
