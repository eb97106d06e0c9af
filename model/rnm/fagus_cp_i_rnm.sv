// FAGUS integral charge pump model
`timescale 1ps/1fs

module fagus_cp_i_rnm (
  input  logic       up,
  input  logic       dn,
  input  logic       en,
  input  logic [4:0] trim,
  input  logic       loop_break,
  input  logic       reload,
  output real        i_out
);
  import fagus_rnm_pkg::*;

  real unit_a, ratio, dn_ratio, ii, current;

  task automatic load();
    unit_a   = rnm_param("iu_ua", 0.9107) * 1e-6;
    ratio    = rnm_param("ii_ratio", 2.5);
    dn_ratio = rnm_param("cp_i_dn_ratio", 1.0);  // its own down/up ratio, as measured
  endtask

  initial load();

  // set the output current: the same unit cells and trim as the proportional pump, Ii = Ip / ii_ratio
  always @(up, dn, en, trim, loop_break, reload) begin
    if (reload) load();
    ii = unit_a * (12 + trim) / ratio;
    current = 0.0;
    if (en === 1'b1 && !loop_break) begin
      if (up === 1'b1) current += ii;
      if (dn === 1'b1) current -= dn_ratio * ii;
    end
    i_out = current;
  end

endmodule
