// Control logic of the loop bench, started from the bench preset through its registers.

`timescale 1ps/1ps

module biome_ctrl_bench (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       fb,
  input  logic       start_locked,
  input  logic       in_win,
  input  logic       early,
  input  logic       vc_hi,
  input  logic       vc_lo,
  input  logic [4:0] band_preset,
  input  logic [5:0] trim_preset,
  output logic       preset,
  output logic       ring_hold,
  output logic       inj_en,
  output logic       cp_mode,
  output logic       skip,
  output logic [1:0] cp_gain,
  output logic       lock,
  output logic [4:0] band,
  output logic [5:0] trim,
  output logic [3:0] state
);

  localparam logic [3:0] CTRL = 4'h0;
  localparam logic [3:0] BAND = 4'h4;
  localparam logic [3:0] TRIM = 4'h6;
  localparam int         NDIV = 16;

  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [3:0]  paddr = '0;
  logic [15:0] pwdata = '0;
  logic [15:0] prdata;
  logic        pready;
  logic [4:0]  ndiv;

  biome_ctrl ctrl (.*);

  // REGISTER WRITES
  // The bench holds band, trim and VCTRL itself, so the trim is off and both codes
  // are overridden. CTRL goes first, so the ring is released as early as without
  // the writes. The bus is driven with non-blocking updates at the falling edge,
  // as a master on the same clock would, so the block sees each phase one edge later.
  task automatic write(logic [3:0] address, logic [15:0] data);
    psel    <= 1'b1;
    pwrite  <= 1'b1;
    paddr   <= address;
    pwdata  <= data;
    penable <= 1'b0;
    @(negedge ref_clk);
    penable <= 1'b1;
    @(negedge ref_clk);
  endtask

  // rst_n may come up from x before the reset pulse, so only a rise after a low counts.
  initial begin
    wait (rst_n === 1'b0);
    @(posedge rst_n);
    repeat (2) @(negedge ref_clk);
    write(CTRL, 16'({2'b00, 1'b0, 5'(NDIV), 1'b1}));
    write(BAND, {1'b1, 10'd0, band_preset});
    write(TRIM, {1'b1, 9'd0, trim_preset});
    psel    <= 1'b0;
    penable <= 1'b0;
    pwrite  <= 1'b0;
  end

endmodule
