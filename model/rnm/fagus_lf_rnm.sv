// FAGUS loop filter model
`timescale 1ps/1fs

module fagus_lf_rnm (
  input  real  i_p,
  input  real  i_i,
  input  real  vcm,
  input  logic hold,
  input  logic reload,
  output real  vp,
  output real  vi,
  output real  vp_final,
  output real  vi_slope,
  output real  tau_p,
  output int   segment,
  output int   violations
);
  import fagus_rnm_pkg::*;

  real rp, cp, ci, vp_min, vp_max, vi_min, vi_max;
  real t_segment, elapsed, vp_next, vi_next;
  bit  vp_outside, vi_outside, ready;

  task automatic load();
    rp         = rnm_param("rp_kohm", 4.0) * 1e3;
    cp         = rnm_param("cp_pf", 0.6) * 1e-12;
    ci         = rnm_param("ci_pf", 5.0) * 1e-12;
    vp_min     = rnm_param("vp_min_v", 0.20);
    vp_max     = rnm_param("vp_max_v", 0.50);
    vi_min     = rnm_param("vi_min_v", 0.20);
    vi_max     = rnm_param("vi_max_v", 0.50);
    tau_p      = rp * cp;
    violations = 0;
  endtask

  // start at vcm once the reference has loaded
  task automatic restart();
    ready = 1'b0;
    #1;
    vp         = vcm;
    vi         = vcm;
    vp_final   = vcm;
    vi_slope   = 0.0;
    t_segment  = $realtime;
    vp_outside = 1'b0;
    vi_outside = 1'b0;
    ready      = 1'b1;
    segment   <= segment + 1;
  endtask

  initial begin
    segment = 0;
    load();
    restart();
  end

  always @(posedge reload) begin
    load();
    restart();
  end

  // close the segment that ends now and open the next, solving the node equations exactly
  // over each segment of constant pump current:
  //   vp(t) = vp_final + (vp - vp_final) exp(-t / (Rp Cp)),  vp_final = vcm + i_p Rp
  //   vi(t) = vi + t i_i / Ci,  or vcm while hold
  // and publish the values at its start with a new segment number
  always @(i_p, i_i, hold, vcm) if (ready) begin
    elapsed = ($realtime - t_segment) * 1e-12;
    vp_next = vp_final + (vp - vp_final) * $exp(-elapsed / tau_p);
    vi_next = (hold === 1'b1) ? vcm : vi + vi_slope * elapsed;
    t_segment = $realtime;

    vp       = vp_next;
    vi       = vi_next;
    vp_final = vcm + i_p * rp;
    vi_slope = (hold === 1'b1) ? 0.0 : i_i / ci;
    segment <= segment + 1;

    // count entries into the regions outside the compliance windows
    if ((vp < vp_min || vp > vp_max) != vp_outside) begin
      vp_outside = !vp_outside;
      if (vp_outside) begin
        violations++;
        $error("vp %0.3f V outside its compliance window %0.3f-%0.3f V", vp, vp_min, vp_max);
      end
    end
    if ((vi < vi_min || vi > vi_max) != vi_outside) begin
      vi_outside = !vi_outside;
      if (vi_outside) begin
        violations++;
        $error("vi %0.3f V outside its compliance window %0.3f-%0.3f V", vi, vi_min, vi_max);
      end
    end
  end

endmodule
