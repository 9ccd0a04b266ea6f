// Start-up sequencer and binary band search, clocked from the reference.
// After the bias and preset waits, each band bit from the top down is set, the dividers are
// reset while the ring settles, and fb edges are counted over COUNT_CYCLES reference cycles.
// A bit is kept while the slower band still counts KEEP_COUNT. The band found is checked against
// the CAL_LOW and CAL_HIGH bounds on the count it already made, or on a fourth count when it is
// band 0, which no step counts, and the loop is then released with the pump code from the table.
// Every wait is bounded and a failure parks the sequencer with cal_fail. Standby is taken from a
// released, locked or failed loop (a request during the search waits for its end) and walks hold,
// isolate and run one cycle a step, back down the same steps on wake, keeping band, code and ratio.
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
  input  logic       sleep,
  input  logic [2:0] ratio_setting,
  input  logic [7:0] fb_delta,
  input  logic       lock,
  input  logic [7:0] cal_low,
  input  logic [7:0] cal_high,
  input  logic [2:0] table_code,
  output logic [2:0] band,
  output logic [2:0] final_band,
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
  output logic       detect,
  output logic       relock,
  output logic       parked
);

  // wide enough for the longest wait
  localparam int TIMER_BITS = $clog2(BIAS_CYCLES + PRESET_CYCLES + COUNT_CYCLES + LOCK_TIMEOUT);

  typedef enum logic [3:0] {
    BIAS, PRESET, SETTLE, START, COUNT, RELEASE, ACQUIRE, LOCKED, FAILED, STANDBY
  } state_t;

  // standby steps: hold, then isolate, then run low with the dividers reset
  localparam logic [1:0] HELD = 2'd1;
  localparam logic [1:0] ISOLATED = 2'd2;
  localparam logic [1:0] STOPPED = 2'd3;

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
  logic [1:0] depth;
  logic enter;
  logic reopen;
  logic was_locked;
  logic back_to_failed;
  logic renew;
  logic waiting;
  logic reload;

  // count saturates, so a very fast band can never wrap into range
  assign sum = {1'b0, count} + {1'b0, fb_delta};
  assign total = sum[8] ? 8'hff : sum[7:0];

  assign trial = 3'b100 >> step;
  assign expired = timer == '0;
  assign keep = total >= 8'(KEEP_COUNT);

  // The band found is the last band kept, with the lower bits clear, so its count is already in.
  assign check_now = step == 2'd3 || (step == 2'd2 && (keep || found_valid));
  assign checked = step == 2'd3 || keep ? total : found;

  // The pump code is looked up for the band that this count leaves, because band itself still holds the
  // trial bit on the edge at which the search ends, and a refused last bit would load its code.
  assign final_band = step == 2'd3 || keep ? band : band & ~trial;

  assign searching = state == PRESET || state == SETTLE || state == START || state == COUNT;
  assign detect = state == ACQUIRE || state == LOCKED;
  assign parked = state == STANDBY;

  // standby waits for the end of a search, so no band is left half found
  assign enter = sleep && (state == RELEASE || state == ACQUIRE || state == LOCKED || state == FAILED);

  // A RATIO write in standby is kept until the ring runs again, and then restarts the search.
  assign waiting = state == STANDBY && (sleep || depth == STOPPED);
  assign reload = (restart || renew) && state != BIAS && !waiting;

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
      depth <= '0;
      reopen <= 1'b0;
      was_locked <= 1'b0;
      back_to_failed <= 1'b0;
      renew <= 1'b0;
      relock <= 1'b0;
    end else if (reload) begin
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
      renew <= 1'b0;
      relock <= 1'b0;
    end else if (enter) begin
      // Hold first, so the pump is quiet before C1 is isolated. A failure parked on the tap
      // leaves it here, so standby draws no tap current, and never goes back to it.
      state <= STANDBY;
      depth <= HELD;
      hold <= 1'b1;
      preset <= 1'b0;
      locked <= 1'b0;
      relock <= 1'b0;
      was_locked <= state == LOCKED;
      back_to_failed <= state == FAILED;
      reopen <= state != FAILED || !hold;
    end else begin
      // a write during the bias wait only sets N, and the wait runs its course
      if (restart && state == BIAS) ratio <= ratio_setting;
      if (restart && waiting) renew <= 1'b1;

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
            relock <= 1'b0;
          end else if (expired) begin
            state <= FAILED;
            cal_fail <= 1'b1;
            relock <= 1'b0;
          end

        LOCKED:
          if (!lock) begin
            state <= ACQUIRE;
            timer <= TIMER_BITS'(LOCK_TIMEOUT - 1);
            locked <= 1'b0;
          end

        // left only by a legal RATIO write or a reset
        FAILED: ;

        // One step a cycle, down while sleep is high and back up once it falls, so a wake in
        // the middle of the stop sequence just retraces it. A parked failure keeps its hold,
        // isolate and divrst on the way back.
        STANDBY:
          if (sleep) begin
            if (depth == HELD) begin
              depth <= ISOLATED;
              isolate <= 1'b1;
            end else if (depth == ISOLATED) begin
              depth <= STOPPED;
              run <= 1'b0;
              divrst <= 1'b1;
            end
          end else if (depth == STOPPED) begin
            depth <= ISOLATED;
            run <= 1'b1;
          end else if (depth == ISOLATED) begin
            depth <= HELD;
            if (reopen) isolate <= 1'b0;
          end else begin
            // PFD and dividers leave reset on the same edge, as at the first release
            depth <= '0;
            if (reopen) begin
              hold <= 1'b0;
              divrst <= 1'b0;
            end
            if (back_to_failed) state <= FAILED;
            else begin
              state <= ACQUIRE;
              timer <= TIMER_BITS'(LOCK_TIMEOUT - 1);
              relock <= was_locked;
            end
          end

        default: state <= FAILED;
      endcase
    end
  end

endmodule
