// FAGUS phase-frequency detector model
`timescale 1ps/1fs

module fagus_pfd_rnm (
  input  logic ref_in,
  input  logic fb,
  input  logic reload,
  output logic up,
  output logic dn
);
  import fagus_rnm_pkg::*;

  real reset_ps;
  bit  clearing;

  task automatic load();
    reset_ps = rnm_param("pfd_reset_ps", 30.0);
    up = 1'b0;
    dn = 1'b0;
  endtask

  initial load();
  always @(posedge reload) load();

  // set the flip-flops (D = 1); an edge that comes while the reset is asserted is lost, as in
  // the flip-flops
  always @(posedge ref_in) if (!clearing) up = 1'b1;
  always @(posedge fb) if (!clearing) dn = 1'b1;

  // reset both through the delay once both are set
  always @(posedge up or posedge dn)
    if (up && dn && !clearing) begin
      clearing = 1'b1;
      #(reset_ps);
      up = 1'b0;
      dn = 1'b0;
      clearing = 1'b0;
    end

endmodule
