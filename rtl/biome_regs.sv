// APB register block of the biome-pulse loop.

`timescale 1ps/1ps

module biome_regs (
  input  logic        clk,            // reference, acts on its falling edge
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [3:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  output logic        enable,         // CTRL
  output logic [4:0]  ndiv,
  output logic        trim_enable,
  output logic [1:0]  gain_mode,
  output logic        band_override,  // BAND
  output logic [4:0]  band_value,
  output logic        trim_override,  // TRIM
  output logic [5:0]  trim_value,
  output logic        trim_write,     // one cycle: TRIM written
  output logic [7:0]  loss_count,     // STATUS
  input  logic [3:0]  state,
  input  logic        lock,
  input  logic        trim_fail,
  input  logic        band_fail,
  input  logic        lock_fail,
  input  logic        lose,           // one cycle: loss of lock
  input  logic [4:0]  band,           // read-backs, the codes in use
  input  logic [5:0]  trim
);

  // ADDRESSES
  localparam logic [3:0] CTRL   = 4'h0;
  localparam logic [3:0] STATUS = 4'h2;
  localparam logic [3:0] BAND   = 4'h4;
  localparam logic [3:0] TRIM   = 4'h6;

  localparam logic [4:0] NDIV_RESET = 5'd16;
  localparam logic [7:0] LOSS_MAX   = 8'd255;

  logic write;

  assign pready = 1'b1;
  assign write  = psel && penable && pwrite;

  // CTRL
  // NDIV is stored as written. Keeping it within 10 to 18 is left to software.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable      <= 1'b0;
      ndiv        <= NDIV_RESET;
      trim_enable <= 1'b1;
      gain_mode   <= 2'b00;
    end else if (write && paddr == CTRL) begin
      enable      <= pwdata[0];
      ndiv        <= pwdata[5:1];
      trim_enable <= pwdata[6];
      gain_mode   <= pwdata[8:7];
    end
  end

  // BAND
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band_override <= 1'b0;
      band_value    <= '0;
    end else if (write && paddr == BAND) begin
      band_override <= pwdata[15];
      band_value    <= pwdata[4:0];
    end
  end

  // TRIM
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim_override <= 1'b0;
      trim_value    <= '0;
      trim_write    <= 1'b0;
    end else begin
      trim_write <= write && paddr == TRIM;
      if (write && paddr == TRIM) begin
        trim_override <= pwdata[15];
        trim_value    <= pwdata[5:0];
      end
    end
  end

  // LOSS COUNTER
  // A loss of lock at the edge of a clearing write is kept, so the count
  // restarts at 1 rather than 0.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) loss_count <= '0;
    else if (write && paddr == STATUS) loss_count <= {7'd0, lose};
    else if (lose && loss_count != LOSS_MAX) loss_count <= loss_count + 8'd1;
  end

  // READ BACK
  always_comb begin
    prdata = '0;
    if (psel) begin
      case (paddr)
        CTRL:    prdata = {7'd0, gain_mode, trim_enable, ndiv, enable};
        STATUS:  prdata = {loss_count, lock_fail, band_fail, trim_fail, lock, state};
        BAND:    prdata = {band_override, 10'd0, band};
        TRIM:    prdata = {trim_override, 9'd0, trim};
        default: prdata = '0;
      endcase
    end
  end

endmodule
