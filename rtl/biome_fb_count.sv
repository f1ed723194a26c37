// Count of FB rising edges, carried into the reference domain in Gray code.

`timescale 1ps/1ps

module biome_fb_count #(parameter int WIDTH = 12) (
  input  logic             fb,     // feedback clock, rising edges counted
  input  logic             clk,    // reference, falling edge
  input  logic             rst_n,  // asynchronous, released on clk's falling edge
  output logic [WIDTH-1:0] count   // FB rising edges, modulo 2^WIDTH, in clk's domain
);

  logic [1:0]       fb_reset_sync;
  logic             fb_reset_n;
  logic [WIDTH-1:0] gray;
  logic [WIDTH-1:0] gray_meta;
  logic [WIDTH-1:0] gray_sync;

  function automatic logic [WIDTH-1:0] to_binary(logic [WIDTH-1:0] code);
    logic [WIDTH-1:0] value;
    value[WIDTH-1] = code[WIDTH-1];
    for (int i = WIDTH - 2; i >= 0; i--) value[i] = value[i + 1] ^ code[i];
    return value;
  endfunction

  function automatic logic [WIDTH-1:0] to_gray(logic [WIDTH-1:0] value);
    return value ^ (value >> 1);
  endfunction

  // FB RESET
  // Released by the second FB edge, so a stopped ring leaves the counter cleared.
  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) fb_reset_sync <= '0;
    else fb_reset_sync <= {fb_reset_sync[0], 1'b1};
  end

  assign fb_reset_n = fb_reset_sync[1];

  // FB COUNTER
  always_ff @(posedge fb or negedge fb_reset_n) begin
    if (!fb_reset_n) gray <= '0;
    else gray <= to_gray(to_binary(gray) + 1'b1);
  end

  // REFERENCE CROSSING
  // Only the Gray word crosses: one bit changes per FB edge, so a sample taken
  // across an edge reads either neighbouring value.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
      count     <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
      count     <= to_binary(gray_sync);
    end
  end

endmodule
