// FAGUS phase-error monitor

module fagus_pmon (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               early,   // synchronised sampler bit, 1 when fb is early
  input  logic        [15:0] win,
  output logic signed [15:0] acc      // sum of the last complete window
);

  logic        [15:0] elapsed;
  logic signed [15:0] running, next;

  // count early as +1 and late as -1
  assign next = early ? running + 16'sd1 : running - 16'sd1;

  // integrate over win cycles, then hold the sum and start again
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
