// FAGUS proportional charge pump model
`timescale 1ps/1fs

module fagus_cp_p_rnm (
  input  logic       up,
  input  logic       dn,
  input  logic       en,
  input  logic       frc_up,
  input  logic       frc_dn,
  input  logic [4:0] trim,
  input  logic       loop_break,   // bench hook: keeps up and dn from the output
  input  logic       reload,
  output real        i_out,
  output int         violations
);
  import fagus_rnm_pkg::*;

  real unit_a, dn_ratio, force_fraction, overlap_max_ps;
  real ip, current, overlap_start;
  bit  overlap;

  task automatic load();
    unit_a         = rnm_param("iu_ua", 0.9107) * 1e-6;
    dn_ratio       = rnm_param("cp_dn_ratio", 1.0);
    force_fraction = rnm_param("force_fraction", 0.25);
    overlap_max_ps = rnm_param("overlap_max_ps", 60.0);
    violations     = 0;
  endtask

  initial load();

  // set the output current, Ip = Iu (12 + trim); the force steers force_fraction of each unit to
  // vp (the rest to vcm), whatever en is
  always @(up, dn, en, frc_up, frc_dn, trim, loop_break, reload) begin
    if (reload) load();
    ip = unit_a * (12 + trim);
    current = 0.0;
    if (frc_up === 1'b1) current += force_fraction * ip;
    if (frc_dn === 1'b1) current -= force_fraction * ip;
    if (en === 1'b1 && !loop_break) begin
      if (up === 1'b1) current += ip;
      if (dn === 1'b1) current -= dn_ratio * ip;
    end
    i_out = current;
  end

  // count up/dn overlaps longer than overlap_max_ps
  always @(up, dn)
    if (up && dn && !overlap) begin
      overlap = 1'b1;
      overlap_start = $realtime;
    end else if (!(up && dn) && overlap) begin
      overlap = 1'b0;
      if ($realtime - overlap_start > overlap_max_ps) begin
        violations++;
        $error("up/dn overlap %0.1f ps exceeds %0.1f ps", $realtime - overlap_start, overlap_max_ps);
      end
    end

endmodule
