// Control logic of baize-clock, clocked from the reference.
// It starts the bias, finds the band by counting fb against the reference, loads the pump
// code for N and the band found, and then watches lock. Standby, from the pin or the CONTROL
// register, stops the ring and dividers with the codes and vctrl kept, and a wake from lock
// relocks on a shorter count. The register block sets N and the pump-code table.
module pll_ctrl #(
  parameter int BIAS_CYCLES = 20,
  parameter int PRESET_CYCLES = 40,
  parameter int SETTLE_CYCLES = 8,
  parameter int START_CYCLES = 5,
  parameter int COUNT_CYCLES = 64,
  parameter int KEEP_COUNT = 58,
  parameter int LOCK_TIMEOUT = 400,
  parameter int LOCK_CYCLES = 16,
  parameter int RELOCK_CYCLES = 8,
  parameter int LOSS_CYCLES = 4,
  parameter logic [7:0] N_RESET = 8'd16,
  parameter logic [7:0] CAL_LOW_RESET = 8'd48,
  parameter logic [7:0] CAL_HIGH_RESET = 8'd102
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       fb_clk,
  input  logic       early,
  input  logic       standby,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_write,
  output logic [7:0] reg_rdata,
  output logic [2:0] band,
  output logic [2:0] ratio,
  output logic [2:0] code,
  output logic       preset,
  output logic       isolate,
  output logic       run,
  output logic       hold,
  output logic       divrst,
  output logic       locked,
  output logic       cal_fail
);

  logic reset_n;
  logic early_sync;
  logic standby_sync;
  logic [7:0] gray;
  logic [7:0] fb_delta;
  logic lock;
  logic restart;
  logic [2:0] ratio_setting;
  logic [7:0] cal_low;
  logic [7:0] cal_high;
  logic [2:0] table_code;
  logic [2:0] final_band;
  logic searching;
  logic detect;
  logic relock;
  logic parked;
  logic standby_request;
  logic sleep;

  // reset asserts at once and releases on the reference
  sync2 reset_sync (
    .clk(ref_clk),
    .rst_n(rst_n),
    .d(1'b1),
    .q(reset_n)
  );

  sync2 #(.WIDTH(2)) input_sync (
    .clk(ref_clk),
    .rst_n(reset_n),
    .d({early, standby}),
    .q({early_sync, standby_sync})
  );

  // fb domain, cleared by divrst, which comes straight from a flop
  fb_counter fb_count (
    .fb_clk(fb_clk),
    .clear(divrst),
    .gray(gray)
  );

  fb_sampler fb_sample (
    .ref_clk(ref_clk),
    .rst_n(reset_n),
    .gray(gray),
    .delta(fb_delta)
  );

  lock_detector #(
    .LOCK_CYCLES(LOCK_CYCLES),
    .RELOCK_CYCLES(RELOCK_CYCLES),
    .LOSS_CYCLES(LOSS_CYCLES)
  ) lock_detect (
    .clk(ref_clk),
    .rst_n(reset_n),
    .enable(detect),
    .relock(relock),
    .fb_delta(fb_delta),
    .early(early_sync),
    .lock(lock)
  );

  // both sources are flops in the reference domain
  assign sleep = standby_sync || standby_request;

  ctrl_sequencer #(
    .BIAS_CYCLES(BIAS_CYCLES),
    .PRESET_CYCLES(PRESET_CYCLES),
    .SETTLE_CYCLES(SETTLE_CYCLES),
    .START_CYCLES(START_CYCLES),
    .COUNT_CYCLES(COUNT_CYCLES),
    .KEEP_COUNT(KEEP_COUNT),
    .LOCK_TIMEOUT(LOCK_TIMEOUT),
    .RATIO_RESET(3'(N_RESET[4:1] - 4'd4))
  ) sequencer (
    .clk(ref_clk),
    .rst_n(reset_n),
    .restart(restart),
    .sleep(sleep),
    .ratio_setting(ratio_setting),
    .fb_delta(fb_delta),
    .lock(lock),
    .cal_low(cal_low),
    .cal_high(cal_high),
    .table_code(table_code),
    .band(band),
    .final_band(final_band),
    .ratio(ratio),
    .code(code),
    .preset(preset),
    .isolate(isolate),
    .run(run),
    .hold(hold),
    .divrst(divrst),
    .locked(locked),
    .cal_fail(cal_fail),
    .searching(searching),
    .detect(detect),
    .relock(relock),
    .parked(parked)
  );

  ctrl_registers #(
    .RATIO_RESET(N_RESET),
    .CAL_LOW_RESET(CAL_LOW_RESET),
    .CAL_HIGH_RESET(CAL_HIGH_RESET)
  ) registers (
    .clk(ref_clk),
    .rst_n(reset_n),
    .addr(reg_addr),
    .wdata(reg_wdata),
    .write(reg_write),
    .rdata(reg_rdata),
    .locked(locked),
    .cal_fail(cal_fail),
    .searching(searching),
    .parked(parked),
    .band(band),
    .code(code),
    .standby_pin(standby_sync),
    .ratio_setting(ratio_setting),
    .restart(restart),
    .standby_request(standby_request),
    .cal_low(cal_low),
    .cal_high(cal_high),
    .lookup_ratio(ratio),
    .lookup_band(final_band),
    .lookup_code(table_code)
  );

endmodule
