// FAGUS frequency monitor

// d is the feedback count less the reference count. It is snapshot every S = win/8
// cycles; each snapshot is compared with the one taken win cycles before, and a change of
// thr or more raises flag. Arming clears the history, so the first comparison comes
// win + S cycles after arming and never reaches back before it.
module fagus_fmon (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        arm,
  input  logic [15:0] d,
  input  logic [15:0] win,
  input  logic [15:0] thr,
  output logic        flag,
  output logic [15:0] delta
);

  logic [15:0] spacing, elapsed, change, size;
  logic [15:0] history [8];
  logic [3:0]  filled;

  assign spacing = win >> 3;

  // size of the change over one window
  assign change = d - history[7];
  assign size   = change[15] ? -change : change;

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
