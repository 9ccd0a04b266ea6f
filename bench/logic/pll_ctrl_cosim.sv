// pll_ctrl behind one input and one output vector, because vlnggen orders ports by itself
module pll_ctrl_cosim (
  input  logic [16:0] inputs,
  output logic [23:0] outputs
);

  logic ref_clk, fb_clk, early, rst_n, standby, reg_write;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata;
  logic [7:0] reg_rdata;
  logic [2:0] band, ratio, code;
  logic preset, isolate, run, hold, divrst, locked, cal_fail;

  // element 0 of a d_cosim port list is the vector's top bit
  assign {ref_clk, fb_clk, early, rst_n, standby, reg_write, reg_addr, reg_wdata} = inputs;
  assign outputs = {band, ratio, code, preset, isolate, run, hold, divrst, locked, cal_fail, reg_rdata};

  pll_ctrl control (.*);

endmodule
