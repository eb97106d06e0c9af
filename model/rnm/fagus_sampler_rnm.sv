// FAGUS phase sampler model
`timescale 1ps/1fs

module fagus_sampler_rnm (
  input  logic clk,
  input  logic d,
  input  logic reload,
  output logic q
);
  import fagus_rnm_pkg::*;

  real  offset_ps, settle_ps, sample_at, edge_time;
  logic edge_level;

  task automatic load();
    offset_ps = rnm_param("sampler_offset_ps", 0.0);  // d edge after clk edge at which q flips
    settle_ps = 50.0 + (offset_ps < 0.0 ? -offset_ps : offset_ps);
    q = 1'b0;
    edge_time = -1.0e12;
    edge_level = 1'b0;
  endtask

  initial load();
  always @(posedge reload) load();

  // record the last transition of d; at most one falls between the sample and the decision
  always @(d) begin
    edge_time = $realtime;
    edge_level = d;
  end

  // decide q as the level of d at the clk edge plus the offset (q = 1: fb early), settled a
  // little after the edge
  always @(posedge clk) begin
    sample_at = $realtime + offset_ps;
    #(settle_ps);
    q = (edge_time <= sample_at) ? edge_level : !edge_level;
  end

endmodule
