// Band search of pll_ctrl on a table of fb periods, one a band, ending on the release or on cal_fail
`timescale 1ps / 1fs

module search_tb;

  localparam int REF_PERIOD = 2500;
  localparam int VERDICT_CYCLES = 2000;

  // Edges start a little after a half period, so that no fb edge ever meets the falling reference edge that
  // samples the count, whatever the period.
  localparam realtime FB_OFFSET = 0.37;

  logic ref_clk = 1'b0;
  logic fb_clk = 1'b0;
  logic rst_n = 1'b0;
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

  real periods [8];
  real period;
  realtime start;
  int edges;

  pll_ctrl dut (.*);

  always #(REF_PERIOD / 2) ref_clk = !ref_clk;

  // A period of 0 is a band whose ring stops.
  initial begin
    for (int index = 0; index < 8; index++) begin
      if (!$value$plusargs($sformatf("period%0d=%%f", index), period)) begin
        $display("error: no +period%0d", index);
        $finish;
      end
      periods[index] = period;
    end
  end

  // fb from dividers held in reset by divrst, at the period of the band in use
  initial begin
    forever begin
      wait (divrst === 1'b0);
      start = $realtime;
      edges = 0;
      while (divrst === 1'b0) begin
        if (periods[band] == 0) begin
          @(posedge divrst);
        end else begin
          edges++;
          #(start + FB_OFFSET + edges * periods[band] / 2 - $realtime);
          if (divrst === 1'b0) fb_clk = !fb_clk;
        end
      end
      fb_clk = 1'b0;
    end
  end

  initial begin
    #(3 * REF_PERIOD + 100);
    rst_n = 1'b1;
  end

  initial begin
    fork
      @(negedge preset or posedge cal_fail);
      repeat (VERDICT_CYCLES) @(posedge ref_clk);
    join_any
    if (!preset || cal_fail) $display("band = %0d cal_fail = %0d", band, cal_fail);
    else $display("error: no release and no cal_fail in %0d cycles", VERDICT_CYCLES);
    $finish;
  end

endmodule
