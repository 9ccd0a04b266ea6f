// Lock and loss of lock from early and the fb edges of each reference cycle.
// Lock is LOCK_CYCLES cycles in a row with early low and exactly one fb edge, or RELOCK_CYCLES
// while relock is high, after a wake from a standby that was entered in lock.
// Once locked, LOSS_CYCLES cycles in a row with early high, or a running slip of two
// edges between fb and the reference, drop lock and acquisition starts over.
module lock_detector #(
  parameter int LOCK_CYCLES = 16,
  parameter int RELOCK_CYCLES = 8,
  parameter int LOSS_CYCLES = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       relock,
  input  logic [7:0] fb_delta,
  input  logic       early,
  output logic       lock
);

  localparam int CLEAN_BITS = $clog2((LOCK_CYCLES > RELOCK_CYCLES ? LOCK_CYCLES : RELOCK_CYCLES) + 1);
  localparam int LATE_BITS = $clog2(LOSS_CYCLES + 1);

  logic [CLEAN_BITS-1:0] clean;
  logic [LATE_BITS-1:0] late;
  logic signed [1:0] slip;
  logic signed [9:0] slip_next;
  logic good;
  logic lost;
  logic [CLEAN_BITS-1:0] last;

  assign good = !early && fb_delta == 8'd1;
  assign last = relock ? CLEAN_BITS'(RELOCK_CYCLES - 1) : CLEAN_BITS'(LOCK_CYCLES - 1);

  // fb_delta is a difference modulo 256, so read it as signed
  assign slip_next = 10'(slip) + 10'($signed(fb_delta)) - 10'sd1;
  assign lost = (early && late == LATE_BITS'(LOSS_CYCLES - 1)) || slip_next > 10'sd1 || slip_next < -10'sd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock <= 1'b0;
      clean <= '0;
      late <= '0;
      slip <= '0;
    end else if (!enable) begin
      lock <= 1'b0;
      clean <= '0;
      late <= '0;
      slip <= '0;
    end else if (!lock) begin
      late <= '0;
      slip <= '0;
      if (!good) clean <= '0;
      else if (clean == last) begin
        lock <= 1'b1;
        clean <= '0;
      end else clean <= clean + CLEAN_BITS'(1);
    end else if (lost) begin
      lock <= 1'b0;
      late <= '0;
      slip <= '0;
    end else begin
      late <= early ? late + LATE_BITS'(1) : '0;
      slip <= slip_next[1:0];
    end
  end

endmodule
