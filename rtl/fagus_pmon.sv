// FAGUS phase-error monitor

// Integrates the synchronised sampler bit (early = +1, late = -1) over win reference
// cycles and holds the sum of the last complete window.
module fagus_pmon (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               early,
  input  logic        [15:0] win,
  output logic signed [15:0] acc
);

  logic        [15:0] elapsed;
  logic signed [15:0] running, next;

  assign next = early ? running + 16'sd1 : running - 16'sd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      elapsed <= '0;
      running <= '0;
      acc     <= '0;
    end else if (elapsed >= win - 16'd1) begin
      elapsed <= '0;
      running <= '0;
      acc     <= next;
    end else begin
      elapsed <= elapsed + 16'd1;
      running <= next;
    end

endmodule
