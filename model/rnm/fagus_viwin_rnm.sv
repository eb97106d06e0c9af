// FAGUS vi window comparators model
`timescale 1ps/1fs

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

  // decide at each filter update: vi_lo below vwlo, vi_hi above vwhi
  always @(segment, vwlo, vwhi) begin
    vi_lo = vi < vwlo;
    vi_hi = vi > vwhi;
  end

endmodule
