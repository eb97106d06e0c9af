// FAGUS vi window comparators model
`timescale 1ps/1fs

// vi_lo when vi is below vwlo, vi_hi when above vwhi, decided at each filter update.
module fagus_viwin_rnm (
  input  real  vi,
  input  real  vwlo,
  input  real  vwhi,
  input  int   segment,
  output logic vi_lo,
  output logic vi_hi
);

  initial begin
    vi_lo = 1'b0;
    vi_hi = 1'b0;
  end

  always @(segment, vwlo, vwhi) begin
    vi_lo = vi < vwlo;
    vi_hi = vi > vwhi;
  end

endmodule
