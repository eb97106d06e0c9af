// FAGUS feedback edge counter

module fagus_fb_counter #(
  parameter int WIDTH = 16
) (
  input  logic             fb,
  input  logic             ref_clk,
  input  logic             rst_n,
  output logic [WIDTH-1:0] count
);

  logic             fb_rst_n;
  logic [WIDTH-1:0] binary, gray, sample, resolved;

  fagus_reset_sync fb_reset (.clk(fb), .rst_n(rst_n), .rst_n_sync(fb_rst_n));

  // Count fb edges in Gray code, so that a sample taken across an fb edge is off by one count
  // at most.
  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary + 1'b1;
      gray   <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
    end

  // Sample on the falling reference edge, half a period from the fb edge in lock, and resolve
  // on the rising one.
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) sample <= '0;
    else        sample <= gray;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) resolved <= '0;
    else        resolved <= sample;

  // convert to binary, each bit the parity of the Gray bits from it upward
  for (genvar k = 0; k < WIDTH; k++) begin : to_binary
    assign count[k] = ^resolved[WIDTH-1:k];
  end

endmodule
