// FAGUS PLL core model
`timescale 1ps/1fs

module fagus_core_rnm (
  input  logic       ref_in,
  input  logic [3:0] band,
  input  logic [4:0] trim,
  input  logic [3:0] p,
  input  logic       pump_en,
  input  logic       frc_up,
  input  logic       frc_dn,
  input  logic       hold,
  input  logic       osc_rst,
  input  logic       div_rst,
  input  logic       bias_fast,   // no bias model: it only shortens the start-up BIAS_WAIT covers
  output logic       fb,
  output logic       early,
  output logic       vi_lo,
  output logic       vi_hi,

  // bench hooks: die temperature, a fractional ring frequency offset, a broken loop
  input  real        temp_c,
  input  real        ring_offset,
  input  logic       loop_break,
  input  logic       reload,

  // observation
  output real        vp,
  output real        vi,
  output real        ring_hz,
  output int         violations
);

  real  vcm, vwlo, vwhi, i_p, i_i, vp_final, vi_slope, tau_p, cycles;
  int   segment, request, reached;
  int   pump_violations, filter_violations, ring_violations, divider_violations;
  int   band_violations = 0;
  logic up, dn;

  fagus_vref_rnm vref (.reload(reload), .vcm(vcm), .vwlo(vwlo), .vwhi(vwhi));

  // detector and pumps
  fagus_pfd_rnm pfd (.ref_in(ref_in), .fb(fb), .reload(reload), .up(up), .dn(dn));

  fagus_cp_p_rnm cp_p (
    .up(up), .dn(dn), .en(pump_en), .frc_up(frc_up), .frc_dn(frc_dn), .trim(trim),
    .loop_break(loop_break), .reload(reload), .i_out(i_p), .violations(pump_violations)
  );

  fagus_cp_i_rnm cp_i (
    .up(up), .dn(dn), .en(pump_en), .trim(trim), .loop_break(loop_break), .reload(reload),
    .i_out(i_i)
  );

  // filter and window
  fagus_lf_rnm lf (
    .i_p(i_p), .i_i(i_i), .vcm(vcm), .hold(hold), .reload(reload),
    .vp(vp), .vi(vi), .vp_final(vp_final), .vi_slope(vi_slope), .tau_p(tau_p),
    .segment(segment), .violations(filter_violations)
  );

  fagus_viwin_rnm viwin (
    .vi(vi), .vwlo(vwlo), .vwhi(vwhi), .segment(segment), .vi_lo(vi_lo), .vi_hi(vi_hi)
  );

  // oscillator and divider
  fagus_ring_rnm ring (
    .vp(vp), .vi(vi), .vp_final(vp_final), .vi_slope(vi_slope), .tau_p(tau_p),
    .segment(segment), .vcm(vcm), .band(band), .rst(osc_rst), .temp_c(temp_c),
    .offset(ring_offset), .request(request), .cycles(cycles), .reload(reload),
    .reached(reached), .freq_hz(ring_hz), .violations(ring_violations)
  );

  fagus_div_rnm div (
    .p(p), .rst(div_rst), .reached(reached), .freq_hz(ring_hz), .reload(reload),
    .request(request), .cycles(cycles), .fb(fb), .violations(divider_violations)
  );

  fagus_sampler_rnm sampler (.clk(ref_in), .d(fb), .reload(reload), .q(early));

  // count band changes with the loop closed
  always @(band)
    if ($realtime > 0 && !(hold === 1'b1 && pump_en === 1'b0)) begin
      band_violations++;
      $error("band changed to %0d with the loop closed", band);
    end

  always @(posedge reload) band_violations = 0;

  assign violations = pump_violations + filter_violations + ring_violations
                    + divider_violations + band_violations;

endmodule
