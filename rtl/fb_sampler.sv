// fb count seen from the reference domain: edges per reference cycle
module fb_sampler #(
  parameter int WIDTH = 8
) (
  input  logic             ref_clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] gray,
  output logic [WIDTH-1:0] delta
);

  logic [WIDTH-1:0] first;
  logic [WIDTH-1:0] second;
  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] previous;

  // The first flop takes the falling edge because a locked fb edge sits near the rising edge.
  // A Gray sample caught mid-change reads the old or the new count, never anything else.
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) first <= '0;
    else first <= gray;
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      second <= '0;
      previous <= '0;
      delta <= '0;
    end else begin
      second <= first;
      previous <= binary;
      delta <= binary - previous;
    end
  end

  // Gray to binary
  always_comb
    for (int i = 0; i < WIDTH; i++) binary[i] = ^(second >> i);

endmodule
