// Reset test of biome_ctrl: no output may be unknown once reset is applied.

`timescale 1ps/1ps

module reset_tb;

  logic        ref_clk = 1'b1;
  logic        rst_n;
  logic        fb = 1'b0;
  logic        start_locked = 1'b0;
  logic        in_win = 1'b0;
  logic        early = 1'b0;
  logic        vc_hi = 1'b0;
  logic        vc_lo = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [3:0]  paddr = '0;
  logic [15:0] pwdata = '0;

  logic [15:0] prdata;
  logic        pready, preset, ring_hold, inj_en, cp_mode, skip, lock;
  logic [1:0]  cp_gain;
  logic [4:0]  band, ndiv;
  logic [5:0]  trim;
  logic [3:0]  state;

  int unknowns = 0;

  biome_ctrl dut (.*);

  always #2000 ref_clk = !ref_clk;

  // FB runs at the reference rate once the ring is released, with its own phase.
  always begin
    #1913 fb = ring_hold === 1'b0 ? !fb : 1'b0;
  end

  // CHECK
  // Every output bit is sampled midway between edges; $countbits counts x and z.
  task automatic check(string phase);
    logic [50:0] outputs;
    int          count;
    outputs = {prdata, pready, preset, ring_hold, inj_en, cp_mode, skip, cp_gain, lock, band, ndiv, trim, state};
    count = $countbits(outputs, 1'bx, 1'bz);
    if (count > 0) $display("%0t ps %s: %0d unknown output bits (%b)", $time, phase, count, outputs);
    unknowns += count;
  endtask

  task automatic write(logic [3:0] address, logic [15:0] data);
    @(negedge ref_clk) #100;
    psel = 1'b1;
    pwrite = 1'b1;
    paddr = address;
    pwdata = data;
    @(negedge ref_clk) #100;
    penable = 1'b1;
    @(negedge ref_clk) #100;
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  // Every address is read, so that a register left out of reset shows on PRDATA
  // even where no output depends on it yet.
  task automatic sweep(string phase);
    psel = 1'b1;
    for (int address = 0; address < 16; address++) begin
      paddr = 4'(address);
      #1000 check(phase);
    end
    psel = 1'b0;
  endtask

  // STIMULUS
  // Reset is applied with every input known and the bus idle, then the loop is
  // enabled and run through its preset, band search and acquisition.
  initial begin
    rst_n = 1'b0;
    #1000 check("in reset");

    repeat (3) begin
      #4000 check("in reset");
    end

    rst_n = 1'b1;
    repeat (8) begin
      #4000 check("after reset");
    end
    sweep("reading before any write");

    write(4'h0, 16'h0061);
    repeat (2400) begin
      #4000 check("after enable");
    end

    sweep("reading after enable");

    $display("reset_unknowns = %0d", unknowns);
    if (unknowns > 0) $fatal(1, "outputs unknown after reset");
    $finish(0);
  end

endmodule
