// Reset test: every output of pll_ctrl must be 0 or 1 during and after reset, in standby and after every read
`timescale 1ps / 1ps

module reset_tb;

  localparam int REF_PERIOD = 2500;

  logic ref_clk = 1'b0;
  logic fb_clk = 1'b0;
  logic rst_n = 1'b1;
  logic early = 1'b0;
  logic standby = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic reg_write = 1'b0;

  logic [7:0] reg_rdata;
  logic [2:0] band;
  logic [2:0] ratio;
  logic [2:0] code;
  logic preset, isolate, run, hold, divrst, locked, cal_fail;

  logic [23:0] outputs;
  int unknown_outputs = 0;
  int checks = 0;
  int table_mismatches = 0;

  pll_ctrl dut (.*);

  assign outputs = {reg_rdata, band, ratio, code, preset, isolate, run, hold, divrst, locked, cal_fail};

  // clocks, fb 40 ps behind the reference
  always #(REF_PERIOD / 2) ref_clk = !ref_clk;

  initial begin
    #40;
    forever #(REF_PERIOD / 2) fb_clk = !fb_clk;
  end

  task automatic check(input string where);
    int bad = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) bad++;
    if (bad != 0) $display("%0t ps %s: %0d unknown output bits (%b)", $time, where, bad, outputs);
    unknown_outputs += bad;
    checks++;
  endtask

  task automatic cycles(input int count, input string where);
    repeat (count) begin
      @(negedge ref_clk);
      check(where);
    end
  endtask

  // bus changes on the falling edge, away from the edge that samples it
  task automatic read(input logic [2:0] address, output logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    #500;
    check("read");
    data = reg_rdata;
  endtask

  task automatic write(input logic [2:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge ref_clk);
    reg_write = 1'b0;
    check("write");
  endtask

  task automatic read_all();
    logic [7:0] data;
    for (int address = 0; address < 8; address++) read(3'(address), data);
  endtask

  initial begin
    logic [7:0] data;

    // every input driven before reset is asserted, the flops still unknown
    #1000;
    rst_n = 1'b0;
    #1;
    check("reset asserted");
    cycles(4, "in reset");

    @(negedge ref_clk);
    rst_n = 1'b1;
    cycles(10, "after release");
    read_all();

    // table reads back its generated reset values
    for (int entry = 0; entry < 40; entry++) begin
      write(3'd4, 8'(entry));
      read(3'd5, data);
      if (data !== {5'd0, pump_table::pump_code(3'(entry / 8), 3'(entry % 8))}) table_mismatches++;
    end

    // into the band search, then a refused and a legal N
    cycles(150, "search");
    write(3'd1, 8'd9);
    read_all();
    write(3'd1, 8'd8);
    read_all();

    // reset in the middle of a count
    cycles(200, "search after restart");
    rst_n = 1'b0;
    #1;
    check("reset asserted mid-count");
    cycles(3, "in reset");
    @(negedge ref_clk);
    rst_n = 1'b1;
    cycles(10, "after second release");
    read_all();

    // standby from lock by the pin, then by CONTROL with a RATIO write while stopped
    cycles(400, "lock");
    standby = 1'b1;
    cycles(10, "standby pin");
    read_all();
    standby = 1'b0;
    cycles(30, "wake");
    write(3'd3, 8'd1);
    cycles(10, "standby request");
    write(3'd1, 8'd16);
    read_all();
    write(3'd3, 8'd0);
    cycles(30, "wake into search");

    // reset while stopped
    standby = 1'b1;
    cycles(350, "standby after search");
    rst_n = 1'b0;
    #1;
    check("reset asserted in standby");
    cycles(3, "in reset");
    @(negedge ref_clk);
    rst_n = 1'b1;
    standby = 1'b0;
    cycles(10, "after third release");
    read_all();

    $display("checks = %0d", checks);
    $display("table_mismatches = %0d", table_mismatches);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (unknown_outputs != 0 || table_mismatches != 0) $fatal(1, "reset test failed");
    $finish;
  end

endmodule
