// Start-up sequencer and binary band search, clocked from the reference.
// After the bias and preset waits, each band bit from the top down is set, the dividers are
// reset while the ring settles, and fb edges are counted over COUNT_CYCLES reference cycles.
// A bit is kept while the slower band still counts KEEP_COUNT. The band found is checked against
// the CAL_LOW and CAL_HIGH bounds on the count it already made, or on a fourth count when it is
// band 0, which no step counts, and the loop is then released with the pump code from the table.
// Every wait is bounded and a failure parks the sequencer with cal_fail.
module ctrl_sequencer #(
  parameter int BIAS_CYCLES = 20,
  parameter int PRESET_CYCLES = 40,
  parameter int SETTLE_CYCLES = 8,
  parameter int START_CYCLES = 5,
  parameter int COUNT_CYCLES = 64,
  parameter int KEEP_COUNT = 58,
  parameter int LOCK_TIMEOUT = 400,
  parameter logic [2:0] RATIO_RESET = 3'd4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       restart,
  input  logic [2:0] ratio_setting,
  input  logic [7:0] fb_delta,
  input  logic       lock,
  input  logic [7:0] cal_low,
  input  logic [7:0] cal_high,
  input  logic [2:0] table_code,
  output logic [2:0] band,
  output logic [2:0] ratio,
  output logic [2:0] code,
  output logic       preset,
  output logic       isolate,
  output logic       run,
  output logic       hold,
  output logic       divrst,
  output logic       locked,
  output logic       cal_fail,
  output logic       searching,
  output logic       detect
);

  // wide enough for the longest wait
  localparam int TIMER_BITS = $clog2(BIAS_CYCLES + PRESET_CYCLES + COUNT_CYCLES + LOCK_TIMEOUT);

  typedef enum logic [3:0] {
    BIAS, PRESET, SETTLE, START, COUNT, RELEASE, ACQUIRE, LOCKED, FAILED
  } state_t;

  state_t state;
  logic [TIMER_BITS-1:0] timer;
  logic [1:0] step;
  logic [7:0] count;
  logic [8:0] sum;
  logic [7:0] total;
  logic [2:0] trial;
  logic expired;
  logic keep;
  logic [7:0] found;
  logic found_valid;
  logic [7:0] checked;
  logic check_now;

  // count saturates, so a very fast band can never wrap into range
  assign sum = {1'b0, count} + {1'b0, fb_delta};
  assign total = sum[8] ? 8'hff : sum[7:0];

  assign trial = 3'b100 >> step;
  assign expired = timer == '0;
  assign keep = total >= 8'(KEEP_COUNT);

  // The band found is the last band kept, with the lower bits clear, so its count is already in.
  assign check_now = step == 2'd3 || (step == 2'd2 && (keep || found_valid));
  assign checked = step == 2'd3 || keep ? total : found;

  assign searching = state == PRESET || state == SETTLE || state == START || state == COUNT;
  assign detect = state == ACQUIRE || state == LOCKED;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= BIAS;
      timer <= TIMER_BITS'(BIAS_CYCLES - 1);
      step <= '0;
      count <= '0;
      found <= '0;
      found_valid <= 1'b0;
      band <= '0;
      ratio <= RATIO_RESET;
      code <= '0;
      preset <= 1'b1;
      isolate <= 1'b1;
      run <= 1'b1;
      hold <= 1'b1;
      divrst <= 1'b1;
      locked <= 1'b0;
      cal_fail <= 1'b0;
    end else if (restart && state != BIAS) begin
      // The bias is already up and run stays high, so a restart skips the bias wait.
      state <= PRESET;
      timer <= TIMER_BITS'(PRESET_CYCLES - 1);
      step <= '0;
      found_valid <= 1'b0;
      band <= '0;
      ratio <= ratio_setting;
      preset <= 1'b1;
      isolate <= 1'b1;
      hold <= 1'b1;
      divrst <= 1'b1;
      locked <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      // a write during the bias wait only sets N, and the wait runs its course
      if (restart) ratio <= ratio_setting;

      if (!expired) timer <= timer - TIMER_BITS'(1);

      case (state)
        BIAS:
          if (expired) begin
            state <= PRESET;
            timer <= TIMER_BITS'(PRESET_CYCLES - 1);
          end

        PRESET:
          if (expired) begin
            state <= SETTLE;
            timer <= TIMER_BITS'(SETTLE_CYCLES - 1);
            band <= 3'b100;
          end

        // ring settles on its new band with the dividers reset
        SETTLE:
          if (expired) begin
            state <= START;
            timer <= TIMER_BITS'(START_CYCLES - 1);
            divrst <= 1'b0;
          end

        // The sampler's pipeline is three cycles deep, so the window opens two and a half
        // cycles after the release, once the first fb edge is in.
        START:
          if (expired) begin
            state <= COUNT;
            timer <= TIMER_BITS'(COUNT_CYCLES - 1);
            count <= '0;
          end

        COUNT: begin
          count <= total;
          if (expired) begin
            if (step != 2'd3) begin
              band <= (keep ? band : band & ~trial) | (trial >> 1);
              if (keep) begin
                found <= total;
                found_valid <= 1'b1;
              end
            end
            if (!check_now) begin
              step <= step + 2'd1;
              state <= SETTLE;
              timer <= TIMER_BITS'(SETTLE_CYCLES - 1);
              divrst <= 1'b1;
            end else if (checked < cal_low || checked > cal_high) begin
              // park with vctrl on the tap, since no band can reach the target
              state <= FAILED;
              cal_fail <= 1'b1;
              divrst <= 1'b1;
            end else begin
              state <= RELEASE;
              code <= table_code;
              preset <= 1'b0;
              isolate <= 1'b0;
              divrst <= 1'b1;
            end
          end
        end

        // PFD and dividers leave reset on the same edge
        RELEASE: begin
          state <= ACQUIRE;
          timer <= TIMER_BITS'(LOCK_TIMEOUT - 1);
          hold <= 1'b0;
          divrst <= 1'b0;
        end

        ACQUIRE:
          if (lock) begin
            state <= LOCKED;
            locked <= 1'b1;
          end else if (expired) begin
            state <= FAILED;
            cal_fail <= 1'b1;
          end

        LOCKED:
          if (!lock) begin
            state <= ACQUIRE;
            timer <= TIMER_BITS'(LOCK_TIMEOUT - 1);
            locked <= 1'b0;
          end

        // left only by a legal RATIO write or a reset
        FAILED: ;

        default: state <= FAILED;
      endcase
    end
  end

endmodule
