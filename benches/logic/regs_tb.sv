// APB register block alone: reset values, every field, read-backs, the loss count and bus phases.

`timescale 1ps/1ps

module regs_tb;

  // TIMING
  localparam int HALF_PERIOD = 2000;
  localparam int DRIVE_DELAY = 100;   // bus driven after the falling edge
  localparam int SAMPLE_LEAD = 200;   // read data taken before the falling edge

  // ADDRESSES AND RESET VALUES
  localparam logic [3:0] CTRL   = 4'h0;
  localparam logic [3:0] STATUS = 4'h2;
  localparam logic [3:0] BAND   = 4'h4;
  localparam logic [3:0] TRIM   = 4'h6;

  localparam logic [15:0] CTRL_RESET = 16'h0060;   // NDIV 16, TRIM_EN 1
  localparam logic [29:0] SETTINGS_RESET = {2'b00, 1'b1, 5'd16, 1'b0, 1'b0, 5'd0, 1'b0, 6'd0, 8'd0};

  // LOGIC UNDER TEST
  logic        clk = 1'b1;
  logic        rst_n = 1'b1;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [3:0]  paddr = '0;
  logic [15:0] pwdata = '0;
  logic [3:0]  state = '0;
  logic        lock = 1'b0;
  logic        trim_fail = 1'b0;
  logic        band_fail = 1'b0;
  logic        lock_fail = 1'b0;
  logic        lose = 1'b0;
  logic [4:0]  band = 5'd9;
  logic [5:0]  trim = 6'd37;

  logic [15:0] prdata;
  logic        pready, enable, trim_enable, band_override, trim_override, trim_write;
  logic [4:0]  ndiv, band_value;
  logic [1:0]  gain_mode;
  logic [5:0]  trim_value;
  logic [7:0]  loss_count;

  biome_regs dut (.*);

  always #HALF_PERIOD clk = !clk;

  // BOOKKEEPING
  int          checks = 0;
  int          failures = 0;
  string       current_case = "reset";
  int          trim_pulses = 0;      // cycles with trim_write high
  int          trim_writes = 0;      // TRIM writes issued
  logic [5:0]  pulse_trim = '0;      // trim_value while trim_write is high
  logic        ready_setup = 1'b0;
  logic        ready_access = 1'b0;

  task automatic check(bit condition, string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0t ps, %s: %s", $time, current_case, what);
    end
  endtask

  task automatic check_value(logic [15:0] seen, logic [15:0] expected, string what);
    check(seen === expected, $sformatf("%s, expected %h, saw %h", what, expected, seen));
  endtask

  task automatic check_known();
    logic [47:0] outputs;
    outputs = {prdata, pready, enable, ndiv, trim_enable, gain_mode, band_override, band_value,
               trim_override, trim_value, trim_write, loss_count};
    check($countbits(outputs, 1'bx, 1'bz) == 0, $sformatf("unknown output bits %b", outputs));
  endtask

  // Every stored field, as the ports show it
  function automatic logic [29:0] settings();
    return {gain_mode, trim_enable, ndiv, enable, band_override, band_value, trim_override,
            trim_value, loss_count};
  endfunction

  task automatic check_settings(logic [29:0] expected, string what);
    logic [29:0] seen;
    seen = settings();
    check(seen === expected, $sformatf("%s, expected settings %h, saw %h", what, expected, seen));
  endtask

  // TRIM_WRITE MONITOR
  always @(posedge clk) begin
    if (trim_write === 1'b1) begin
      trim_pulses++;
      pulse_trim = trim_value;
    end
  end

  // BUS
  task automatic drive(logic select, logic access, logic write, logic [3:0] address,
                       logic [15:0] data);
    @(negedge clk);
    #DRIVE_DELAY;
    psel    = select;
    penable = access;
    pwrite  = write;
    paddr   = address;
    pwdata  = data;
  endtask

  task automatic transfer(logic write, logic [3:0] address, logic [15:0] data,
                          output logic [15:0] read_data);
    drive(1'b1, 1'b0, write, address, data);
    ready_setup = pready;

    drive(1'b1, 1'b1, write, address, data);
    #(2 * HALF_PERIOD - DRIVE_DELAY - SAMPLE_LEAD);
    read_data    = prdata;
    ready_access = pready;

    drive(1'b0, 1'b0, 1'b0, address, data);
  endtask

  task automatic apb_write(logic [3:0] address, logic [15:0] data);
    logic [15:0] read_data;
    transfer(1'b1, address, data, read_data);
    if (address == TRIM) trim_writes++;
  endtask

  task automatic apb_read(logic [3:0] address, output logic [15:0] data);
    transfer(1'b0, address, pwdata, data);
  endtask

  task automatic expect_read(logic [3:0] address, logic [15:0] expected, string what);
    logic [15:0] data;
    apb_read(address, data);
    check_value(data, expected, $sformatf("%s, read at %h", what, address));
  endtask

  // LOSS OF LOCK
  // Each pulse is high over one cycle and counted at the falling edge ending it.
  task automatic pulse_lose(int count);
    repeat (count) begin
      @(negedge clk);
      #DRIVE_DELAY;
      lose = 1'b1;
      @(negedge clk);
      #DRIVE_DELAY;
      lose = 1'b0;
    end
  endtask

  // CASES
  task automatic reset_values();
    current_case = "reset values";
    check_known();
    check_value(enable, 16'd0, "ENABLE");
    check_value(ndiv, 16'd16, "NDIV");
    check_value(trim_enable, 16'd1, "TRIM_EN");
    check_value(gain_mode, 16'd0, "CP_GAIN");
    check_value(band_override, 16'd0, "BAND OVERRIDE");
    check_value(band_value, 16'd0, "band_value");
    check_value(trim_override, 16'd0, "TRIM OVERRIDE");
    check_value(trim_value, 16'd0, "trim_value");
    check_value(trim_write, 16'd0, "trim_write");
    check_value(loss_count, 16'd0, "LOSS_COUNT");
    check_value(prdata, 16'd0, "PRDATA with PSEL low");

    expect_read(CTRL, CTRL_RESET, "CTRL");
    expect_read(STATUS, 16'h0000, "STATUS");
    expect_read(BAND, {11'd0, band}, "BAND");
    expect_read(TRIM, {10'd0, trim}, "TRIM");
  endtask

  // Each pair of patterns is complementary over the writable bits.
  task automatic ctrl_patterns();
    current_case = "CTRL patterns";
    apb_write(CTRL, 16'h0155);
    expect_read(CTRL, 16'h0155, "ENABLE 1, NDIV 10, TRIM_EN 1, CP_GAIN 10");
    check_value(enable, 16'd1, "ENABLE port");
    check_value(ndiv, 16'd10, "NDIV port");
    check_value(trim_enable, 16'd1, "TRIM_EN port");
    check_value(gain_mode, 16'd2, "CP_GAIN port");

    // NDIV 21 is outside the loop's range and is stored as written.
    apb_write(CTRL, 16'h00AA);
    expect_read(CTRL, 16'h00AA, "ENABLE 0, NDIV 21, TRIM_EN 0, CP_GAIN 01");
    check_value(enable, 16'd0, "ENABLE port");
    check_value(ndiv, 16'd21, "NDIV port");
    check_value(trim_enable, 16'd0, "TRIM_EN port");
    check_value(gain_mode, 16'd1, "CP_GAIN port");
  endtask

  task automatic band_patterns();
    current_case = "BAND patterns";
    band = 5'd6;
    apb_write(BAND, 16'h8015);
    expect_read(BAND, 16'h8006, "OVERRIDE 1 and the band in use");
    check_value(band_override, 16'd1, "band_override port");
    check_value(band_value, 16'd21, "band_value port");

    apb_write(BAND, 16'h000A);
    expect_read(BAND, 16'h0006, "OVERRIDE 0 and the band in use");
    check_value(band_override, 16'd0, "band_override port");
    check_value(band_value, 16'd10, "band_value port");

    band = 5'd25;
    expect_read(BAND, 16'h0019, "read follows the band in use");
  endtask

  task automatic trim_patterns();
    current_case = "TRIM patterns";
    trim = 6'd51;
    apb_write(TRIM, 16'h802A);
    expect_read(TRIM, 16'h8033, "OVERRIDE 1 and the trim in use");
    check_value(trim_override, 16'd1, "trim_override port");
    check_value(trim_value, 16'd42, "trim_value port");

    apb_write(TRIM, 16'h0015);
    expect_read(TRIM, 16'h0033, "OVERRIDE 0 and the trim in use");
    check_value(trim_override, 16'd0, "trim_override port");
    check_value(trim_value, 16'd21, "trim_value port");

    trim = 6'd12;
    expect_read(TRIM, 16'h000C, "read follows the trim in use");
  endtask

  task automatic walking_ones();
    int band_bits[6] = '{0, 1, 2, 3, 4, 15};
    int trim_bits[7] = '{0, 1, 2, 3, 4, 5, 15};
    logic [15:0] one;

    current_case = "walking one";
    for (int i = 0; i < 9; i++) begin
      one = 16'd1 << i;
      apb_write(CTRL, one);
      expect_read(CTRL, one, $sformatf("CTRL bit %0d", i));
      check_value({gain_mode, trim_enable, ndiv, enable}, one, $sformatf("CTRL ports, bit %0d", i));
    end

    foreach (band_bits[i]) begin
      one = 16'd1 << band_bits[i];
      apb_write(BAND, one);
      expect_read(BAND, {one[15], 10'd0, band}, $sformatf("BAND bit %0d", band_bits[i]));
      check_value({band_override, band_value}, {one[15], one[4:0]},
                  $sformatf("BAND ports, bit %0d", band_bits[i]));
    end

    foreach (trim_bits[i]) begin
      one = 16'd1 << trim_bits[i];
      apb_write(TRIM, one);
      expect_read(TRIM, {one[15], 9'd0, trim}, $sformatf("TRIM bit %0d", trim_bits[i]));
      check_value({trim_override, trim_value}, {one[15], one[5:0]},
                  $sformatf("TRIM ports, bit %0d", trim_bits[i]));
    end
  endtask

  task automatic unused_bits();
    current_case = "unused bits";
    apb_write(CTRL, 16'hFFFF);
    expect_read(CTRL, 16'h01FF, "CTRL");

    apb_write(BAND, 16'hFFFF);
    expect_read(BAND, {1'b1, 10'd0, band}, "BAND");
    check_value(band_value, 16'd31, "band_value port");

    apb_write(TRIM, 16'hFFFF);
    expect_read(TRIM, {1'b1, 9'd0, trim}, "TRIM");
    check_value(trim_value, 16'd63, "trim_value port");

    {lock_fail, band_fail, trim_fail, lock, state} = 8'hFF;
    expect_read(STATUS, 16'h00FF, "STATUS with every status input high");
  endtask

  task automatic status_fields();
    current_case = "STATUS fields";
    {lock_fail, band_fail, trim_fail, lock, state} = {1'b0, 1'b0, 1'b1, 1'b0, 4'b0101};
    expect_read(STATUS, 16'h0025, "TRIM_FAIL and STATE 0101");

    {lock_fail, band_fail, trim_fail, lock, state} = {1'b1, 1'b0, 1'b0, 1'b0, 4'b1000};
    expect_read(STATUS, 16'h0088, "LOCK_FAIL and STATE 1000");

    {lock_fail, band_fail, trim_fail, lock, state} = {1'b0, 1'b1, 1'b0, 1'b1, 4'b1010};
    expect_read(STATUS, 16'h005A, "BAND_FAIL, LOCK and STATE 1010");
  endtask

  task automatic loss_counting();
    current_case = "loss count";
    pulse_lose(3);
    check_value(loss_count, 16'd3, "three losses");
    expect_read(STATUS, 16'h035A, "three losses");
    expect_read(STATUS, 16'h035A, "count kept by a read");

    apb_write(CTRL, 16'h0000);
    apb_write(BAND, 16'h0000);
    apb_write(TRIM, 16'h0000);
    check_value(loss_count, 16'd3, "count kept by writes to CTRL, BAND and TRIM");

    pulse_lose(251);
    check_value(loss_count, 16'd254, "254 losses");
    pulse_lose(1);
    check_value(loss_count, 16'd255, "255 losses");
    expect_read(STATUS, 16'hFF5A, "255 losses");
    pulse_lose(5);
    check_value(loss_count, 16'd255, "saturated after 260 losses");
    expect_read(STATUS, 16'hFF5A, "saturated after 260 losses");
  endtask

  task automatic status_write();
    logic [29:0] saved;

    current_case = "STATUS write";
    saved = settings();
    apb_write(STATUS, 16'hFFFF);
    check_value(loss_count, 16'd0, "count cleared by writing FFFF");
    expect_read(STATUS, 16'h005A, "status fields kept, count cleared");
    check_settings({saved[29:8], 8'd0}, "only the count changed");

    pulse_lose(7);
    check_value(loss_count, 16'd7, "seven losses after the clear");
    apb_write(STATUS, 16'h0000);
    check_value(loss_count, 16'd0, "count cleared by writing 0000");
    expect_read(STATUS, 16'h005A, "status fields kept, count cleared");
  endtask

  // The loss is counted at the falling edge that ends the access phase.
  task automatic clear_with_loss();
    current_case = "clear with loss";
    pulse_lose(5);
    check_value(loss_count, 16'd5, "five losses");

    fork
      apb_write(STATUS, 16'hFFFF);
      begin
        @(negedge clk);
        pulse_lose(1);
      end
    join

    check_value(loss_count, 16'd1, "count 1 after a loss at the clearing edge");
    expect_read(STATUS, 16'h015A, "count 1 after a loss at the clearing edge");
  endtask

  task automatic trim_write_pulse();
    logic [15:0] data;
    int          pulses;

    current_case = "trim_write";
    pulses = trim_pulses;
    apb_write(CTRL, 16'h0155);
    apb_write(BAND, 16'h8015);
    apb_write(STATUS, 16'h0000);
    apb_read(TRIM, data);
    check(trim_pulses == pulses,
          $sformatf("no pulse on other writes or a TRIM read, saw %0d", trim_pulses - pulses));

    apb_write(TRIM, 16'h0011);
    check_value(trim_write, 16'd1, "high after the write edge");
    check_value(trim_value, 16'h0011, "new code with the pulse");
    @(negedge clk);
    #DRIVE_DELAY;
    check_value(trim_write, 16'd0, "low one cycle later");
    check(trim_pulses == pulses + 1, $sformatf("one pulse, saw %0d", trim_pulses - pulses));

    apb_write(TRIM, 16'h0011);
    @(negedge clk);
    #DRIVE_DELAY;
    check(trim_pulses == pulses + 2,
          $sformatf("a second write of the same code pulses again, saw %0d pulses in all",
                    trim_pulses - pulses));
    check_value(pulse_trim, 16'h0011, "code during the second pulse");
  endtask

  task automatic setup_alone();
    logic [29:0] saved;
    logic [3:0]  addresses[4] = '{CTRL, STATUS, BAND, TRIM};
    int          pulses;

    current_case = "setup phase alone";
    apb_write(CTRL, 16'h00AA);
    apb_write(TRIM, 16'h0015);
    pulse_lose(2);
    saved = settings();
    pulses = trim_pulses;

    foreach (addresses[i]) begin
      repeat (3) drive(1'b1, 1'b0, 1'b1, addresses[i], 16'hFFFF);
      drive(1'b0, 1'b0, 1'b0, addresses[i], 16'hFFFF);
    end
    check_settings(saved, "nothing written by setup phases");
    check(trim_pulses == pulses, $sformatf("no trim_write pulse, saw %0d", trim_pulses - pulses));
    expect_read(CTRL, 16'h00AA, "CTRL kept");
  endtask

  task automatic read_alone();
    logic [29:0] saved;
    logic [3:0]  addresses[4] = '{CTRL, STATUS, BAND, TRIM};
    logic [15:0] data;
    int          pulses;

    current_case = "read";
    saved = settings();
    pulses = trim_pulses;
    foreach (addresses[i]) begin
      transfer(1'b0, addresses[i], 16'hFFFF, data);
      transfer(1'b0, addresses[i], 16'h0000, data);
    end
    check_settings(saved, "nothing written by reads");
    check(trim_pulses == pulses, $sformatf("no trim_write pulse, saw %0d", trim_pulses - pulses));
  endtask

  task automatic select_low();
    logic [29:0] saved;
    logic [3:0]  addresses[4] = '{CTRL, STATUS, BAND, TRIM};
    int          pulses;

    current_case = "PSEL low";
    saved = settings();
    pulses = trim_pulses;
    foreach (addresses[i]) begin
      drive(1'b0, 1'b0, 1'b1, addresses[i], 16'hFFFF);
      drive(1'b0, 1'b1, 1'b1, addresses[i], 16'hFFFF);
      drive(1'b0, 1'b0, 1'b0, addresses[i], 16'hFFFF);
    end
    check_settings(saved, "nothing written with PSEL low");
    check(trim_pulses == pulses, $sformatf("no trim_write pulse, saw %0d", trim_pulses - pulses));
  endtask

  // Every register holds a nonzero value, so an address that aliases one reads
  // nonzero, and the write of FFFF then 0000 changes it.
  task automatic unused_addresses();
    logic [29:0] saved;
    int          pulses;

    current_case = "unused addresses";
    apb_write(CTRL, 16'h01D9);
    apb_write(BAND, 16'h8013);
    apb_write(TRIM, 16'h802D);
    pulse_lose(4);
    saved = settings();
    pulses = trim_pulses;

    for (int address = 0; address < 16; address++) begin
      if (address < 8 && address % 2 == 0) continue;
      expect_read(4'(address), 16'h0000, "unused address");
    end

    for (int address = 0; address < 16; address++) begin
      if (address < 8 && address % 2 == 0) continue;
      apb_write(4'(address), 16'hFFFF);
      apb_write(4'(address), 16'h0000);
      check_settings(saved, $sformatf("writes at %0h change nothing", address));
    end
    check(trim_pulses == pulses, $sformatf("no trim_write pulse, saw %0d", trim_pulses - pulses));
    expect_read(CTRL, 16'h01D9, "CTRL kept");
    expect_read(STATUS, 16'h065A, "count kept");
  endtask

  task automatic read_data_and_ready();
    current_case = "PRDATA and PREADY";
    check_value(pready, 16'd1, "PREADY when idle");
    check_value(ready_setup, 16'd1, "PREADY in the setup phase");
    check_value(ready_access, 16'd1, "PREADY in the access phase");

    drive(1'b0, 1'b0, 1'b0, CTRL, 16'h0000);
    #1 check_value(prdata, 16'h0000, "PRDATA zero with PSEL low at CTRL");

    drive(1'b1, 1'b0, 1'b0, CTRL, 16'h0000);
    #1 check_value(prdata, 16'h01D9, "PRDATA valid in the setup phase");
    paddr = TRIM;
    #1 check_value(prdata, {1'b1, 9'd0, trim}, "PRDATA follows PADDR within the cycle");

    drive(1'b1, 1'b1, 1'b0, TRIM, 16'h0000);
    #1 check_value(pready, 16'd1, "PREADY in a read access phase");
    drive(1'b0, 1'b0, 1'b0, TRIM, 16'h0000);
  endtask

  // CTRL must hold its value past the rising edge inside the access phase.
  task automatic write_edge();
    current_case = "write edge";
    drive(1'b1, 1'b0, 1'b1, CTRL, 16'h0000);
    drive(1'b1, 1'b1, 1'b1, CTRL, 16'h0000);
    @(posedge clk);
    #(HALF_PERIOD - SAMPLE_LEAD);
    check_value({gain_mode, trim_enable, ndiv, enable}, 16'h01D9, "CTRL held until the falling edge");
    @(negedge clk);
    #1 check_value({gain_mode, trim_enable, ndiv, enable}, 16'h0000,
                   "CTRL written at the falling edge ending the access phase");
    drive(1'b0, 1'b0, 1'b0, CTRL, 16'h0000);
  endtask

  task automatic totals();
    current_case = "totals";
    check(trim_pulses == trim_writes,
          $sformatf("one trim_write pulse per TRIM write, %0d writes, %0d pulses",
                    trim_writes, trim_pulses));
  endtask

  // Reset is applied half way through the low phase, with trim_write high, and
  // checked before the next clock edge.
  task automatic asynchronous_reset();
    current_case = "asynchronous reset";
    apb_write(CTRL, 16'h00AB);
    apb_write(BAND, 16'h8015);
    pulse_lose(3);
    apb_write(TRIM, 16'h802A);
    check_value(trim_write, 16'd1, "trim_write high before reset");

    #(HALF_PERIOD / 2);
    rst_n = 1'b0;
    #1 check_settings(SETTINGS_RESET, "reset values without a clock edge");
    check_value(trim_write, 16'd0, "trim_write cleared without a clock edge");
    check_known();

    @(posedge clk);
    #(HALF_PERIOD / 2);
    rst_n = 1'b1;
    expect_read(CTRL, CTRL_RESET, "CTRL after reset");
    check_settings(SETTINGS_RESET, "reset values after release");
  endtask

  // RUN
  initial begin
    #30 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #(HALF_PERIOD / 2);
    check_value(pready, 16'd1, "PREADY in reset");
    rst_n = 1'b1;

    reset_values();
    ctrl_patterns();
    check_known();
    band_patterns();
    check_known();
    trim_patterns();
    check_known();
    walking_ones();
    unused_bits();
    status_fields();
    loss_counting();
    check_known();
    status_write();
    clear_with_loss();
    trim_write_pulse();
    check_known();
    setup_alone();
    read_alone();
    select_low();
    unused_addresses();
    check_known();
    read_data_and_ready();
    write_edge();
    totals();
    asynchronous_reset();
    check_known();

    $display("%m: %0d checks, %0d failures", checks, failures);
    if (failures > 0) $fatal(1, "%0d failed checks", failures);
    $finish(0);
  end

endmodule
