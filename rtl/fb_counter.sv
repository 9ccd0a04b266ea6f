// Gray-coded count of fb edges, held at zero while the dividers are reset
module fb_counter #(
  parameter int WIDTH = 8
) (
  input  logic             fb_clk,
  input  logic             clear,
  output logic [WIDTH-1:0] gray
);

  localparam int LOW = WIDTH / 2;
  localparam int HIGH = WIDTH - LOW;

  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] next;
  logic carry;

  // The carry out of the low half is registered one edge ahead, so no increment path crosses the
  // whole count. At the fastest fb (340 ps) the full carry chain missed setup at the slow corner.
  assign next[LOW-1:0] = count[LOW-1:0] + LOW'(1);
  assign next[WIDTH-1:LOW] = count[WIDTH-1:LOW] + HIGH'(carry);

  // Gray comes straight from flops, so the reference domain never sees a decode glitch. clear
  // is released while the dividers it also resets are quiet, so no fb edge comes near it.
  always_ff @(posedge fb_clk or posedge clear) begin
    if (clear) begin
      count <= '0;
      gray <= '0;
      carry <= 1'b0;
    end else begin
      count <= next;
      gray <= next ^ (next >> 1);
      carry <= &next[LOW-1:0];
    end
  end

endmodule
