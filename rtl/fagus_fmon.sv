// FAGUS frequency monitor

module fagus_fmon (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        arm,
  input  logic [15:0] d,       // feedback count less reference count
  input  logic [15:0] win,
  input  logic [15:0] thr,
  output logic        flag,
  output logic [15:0] delta
);

  logic [15:0] spacing, elapsed, change, size;
  logic [15:0] history [8];
  logic [3:0]  filled;

  // snapshot d every S = win/8 cycles
  assign spacing = win >> 3;

  // compare d with the snapshot taken win cycles before
  assign change = d - history[7];
  assign size   = change[15] ? -change : change;

  // Clear the history while disarmed, so that the first comparison comes win + S cycles after
  // arming and never reaches back before it. Raise flag on a change of thr or more.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      elapsed <= '0;
      filled  <= '0;
      flag    <= 1'b0;
      delta   <= '0;
      for (int k = 0; k < 8; k++) history[k] <= '0;
    end else if (!arm) begin
      elapsed <= '0;
      filled  <= '0;
      flag    <= 1'b0;
    end else if (elapsed >= spacing - 16'd1) begin
      elapsed    <= '0;
      history[0] <= d;
      for (int k = 1; k < 8; k++) history[k] <= history[k-1];
      if (filled == 4'd8) begin
        delta <= size;
        if (size >= thr) flag <= 1'b1;
      end else begin
        filled <= filled + 4'd1;
      end
    end else begin
      elapsed <= elapsed + 16'd1;
    end

endmodule
