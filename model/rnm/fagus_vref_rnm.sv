// FAGUS reference voltages model
`timescale 1ps/1fs

module fagus_vref_rnm (
  input  logic reload,
  output real  vcm,
  output real  vwlo,
  output real  vwhi
);
  import fagus_rnm_pkg::*;

  task automatic load();
    vcm  = rnm_param("vcm_v", 0.35);
    vwlo = rnm_param("vwlo_v", 0.245);
    vwhi = rnm_param("vwhi_v", 0.455);
  endtask

  initial load();
  always @(posedge reload) load();

endmodule
