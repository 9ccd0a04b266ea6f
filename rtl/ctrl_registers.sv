// Register block with the writable pump-code table
module ctrl_registers #(
  parameter logic [7:0] RATIO_RESET = 8'd16,
  parameter logic [7:0] CAL_LOW_RESET = 8'd48,
  parameter logic [7:0] CAL_HIGH_RESET = 8'd102
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  input  logic       write,
  output logic [7:0] rdata,

  input  logic       locked,
  input  logic       cal_fail,
  input  logic       searching,
  input  logic       parked,
  input  logic [2:0] band,
  input  logic [2:0] code,
  input  logic       standby_pin,

  output logic [2:0] ratio_setting,
  output logic       restart,
  output logic       standby_request,
  output logic [7:0] cal_low,
  output logic [7:0] cal_high,

  input  logic [2:0] lookup_ratio,
  input  logic [2:0] lookup_band,
  output logic [2:0] lookup_code
);

  localparam logic [2:0] STATUS = 3'd0;
  localparam logic [2:0] RATIO = 3'd1;
  localparam logic [2:0] BAND = 3'd2;
  localparam logic [2:0] CONTROL = 3'd3;
  localparam logic [2:0] TABLE_INDEX = 3'd4;
  localparam logic [2:0] TABLE_DATA = 3'd5;
  localparam logic [2:0] CAL_LOW = 3'd6;
  localparam logic [2:0] CAL_HIGH = 3'd7;

  // five N codes of eight bands
  localparam int ENTRIES = 40;

  logic [7:0] divide;
  logic ratio_refused;
  logic [5:0] table_index;
  logic [3*ENTRIES-1:0] entries;
  logic legal;
  logic index_valid;

  assign legal = !wdata[0] && wdata >= 8'd8 && wdata <= 8'd16;
  assign index_valid = table_index < 6'(ENTRIES);

  assign ratio_setting = 3'(divide[4:1] - 4'd4);
  assign lookup_code = lookup_ratio > 3'd4 ? 3'd0 : entries[3 * {lookup_ratio, lookup_band} +: 3];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      divide <= RATIO_RESET;
      ratio_refused <= 1'b0;
      restart <= 1'b0;
      standby_request <= 1'b0;
      table_index <= '0;
      entries <= pump_table::PUMP_CODES;
      cal_low <= CAL_LOW_RESET;
      cal_high <= CAL_HIGH_RESET;
    end else begin
      restart <= 1'b0;
      if (write) begin
        case (addr)
          // any legal write restarts, even of the same N, which is the way out of cal_fail
          RATIO:
            if (legal) begin
              divide <= wdata;
              ratio_refused <= 1'b0;
              restart <= 1'b1;
            end else ratio_refused <= 1'b1;
          CONTROL: standby_request <= wdata[0];
          TABLE_INDEX: table_index <= wdata[5:0];
          TABLE_DATA: if (index_valid) entries[3 * table_index +: 3] <= wdata[2:0];
          CAL_LOW: cal_low <= wdata;
          CAL_HIGH: cal_high <= wdata;
          default: ;
        endcase
      end
    end
  end

  // read mux
  always_comb begin
    case (addr)
      STATUS: rdata = {parked, band, searching, ratio_refused, cal_fail, locked};
      RATIO: rdata = divide;
      BAND: rdata = {1'b0, code, 1'b0, band};
      CONTROL: rdata = {6'd0, standby_pin, standby_request};
      TABLE_INDEX: rdata = {2'd0, table_index};
      TABLE_DATA: rdata = index_valid ? {5'd0, entries[3 * table_index +: 3]} : 8'd0;
      CAL_LOW: rdata = cal_low;
      CAL_HIGH: rdata = cal_high;
      default: rdata = 8'd0;
    endcase
  end

endmodule
