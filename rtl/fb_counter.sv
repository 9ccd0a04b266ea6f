// Gray-coded count of fb edges, held at zero while the dividers are reset
module fb_counter #(
  parameter int WIDTH = 8
) (
  input  logic             fb_clk,
  input  logic             clear,
  output logic [WIDTH-1:0] gray
);

  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] next;

  assign next = count + WIDTH'(1);

  // Gray comes straight from flops, so the reference domain never sees a decode glitch. clear
  // is released while the dividers it also resets are quiet, so no fb edge comes near it.
  always_ff @(posedge fb_clk or posedge clear) begin
    if (clear) begin
      count <= '0;
      gray <= '0;
    end else begin
      count <= next;
      gray <= next ^ (next >> 1);
    end
  end

endmodule
