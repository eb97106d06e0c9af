// FAGUS logic testbench top
`timescale 1ps/1fs

module fagus_tb;
  import fagus_rnm_pkg::*;

  parameter int BIAS_WAIT = 6250;

  logic        ref_clk = 1'b0, rst_n = 1'b1, we = 1'b0;
  logic [3:0]  addr = '0;
  logic [15:0] wdata = '0, rdata;
  logic [3:0]  band, p;
  logic [4:0]  trim;
  logic        pump_en, frc_up, frc_dn, hold, osc_rst, div_rst, bias_fast, locked;
  logic        fb, early, vi_lo, vi_hi;
  real         vp, vi, ring_hz, half_period_ps;
  int          violations;

  // model hooks, driven by the cocotb tests with rst_n and the bus
  logic        loop_break = 1'b0, reload = 1'b0;
  real         temp_c = 27.0, ring_offset = 0.0;

  // place fagus_ctrl around the real-number core
  fagus_ctrl #(.BIAS_WAIT(BIAS_WAIT)) ctrl (
    .ref_clk(ref_clk), .rst_n(rst_n), .fb(fb), .early(early), .vi_lo(vi_lo), .vi_hi(vi_hi),
    .band(band), .trim(trim), .p(p), .pump_en(pump_en), .frc_up(frc_up), .frc_dn(frc_dn),
    .hold(hold), .osc_rst(osc_rst), .div_rst(div_rst), .bias_fast(bias_fast),
    .locked(locked), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata)
  );

  fagus_core_rnm core (
    .ref_in(ref_clk), .band(band), .trim(trim), .p(p), .pump_en(pump_en),
    .frc_up(frc_up), .frc_dn(frc_dn), .hold(hold), .osc_rst(osc_rst), .div_rst(div_rst),
    .bias_fast(bias_fast), .fb(fb), .early(early), .vi_lo(vi_lo), .vi_hi(vi_hi),
    .temp_c(temp_c), .ring_offset(ring_offset), .loop_break(loop_break), .reload(reload),
    .vp(vp), .vi(vi), .ring_hz(ring_hz), .violations(violations)
  );

  // generate the reference, its frequency read again at each reload
  task automatic load();
    half_period_ps = 0.5e6 / rnm_param("fref_mhz", 250.0);
  endtask

  initial begin
    load();
    forever #(half_period_ps) ref_clk = !ref_clk;
  end

  always @(posedge reload) load();

  // stamp events in reference cycles for the cocotb tests to read
  int cycle = 0;
  int lock_entries = 0, lock_cycle = 0;
  int flag_count = 0, flag_cycle = 0;
  int lol_count = 0, lol_cycle = 0;
  int p_moves_open = 0, p_moves_closed = 0;
  int reset_cycle = 0, osc_release_cycle = 0;
  logic [63:0] state_trace = '0;
  int state_changes = 0;

  always @(posedge ref_clk) cycle <= cycle + 1;

  always @(posedge locked) begin
    lock_entries++;
    lock_cycle = cycle;
  end

  always @(posedge ctrl.fmon_flag) begin
    flag_count++;
    flag_cycle = cycle;
  end

  // keep the last sixteen states, newest in the low nibble
  always @(ctrl.state) begin
    state_trace = {state_trace[59:0], ctrl.state};
    state_changes++;
    if (ctrl.state == 4'd7) begin
      lol_count++;
      lol_cycle = cycle;
    end
  end

  always @(posedge rst_n) reset_cycle = cycle;
  always @(negedge osc_rst) osc_release_cycle = cycle;

  // count p moves with the loop open and the divider in reset apart from any others
  always @(p)
    if ($realtime > 0) begin
      if (hold === 1'b1 && pump_en === 1'b0 && div_rst === 1'b1) p_moves_open++;
      else p_moves_closed++;
    end

  // measure the fb rising edge less the nearest reference edge (positive: fb late)
  real ref_edge_ps = 0.0, phase_ps = 0.0;

  always @(posedge ref_clk) ref_edge_ps = $realtime;

  always @(posedge fb) begin
    phase_ps = $realtime - ref_edge_ps;
    if (phase_ps > half_period_ps) phase_ps -= 2.0 * half_period_ps;
  end

  // record the ring frequencies visited with the loop open in SEARCH and CAL
  real search_fmax = 0.0, search_fmin = 1e30;

  always @(ring_hz)
    if (ctrl.state == 4'd2 || ctrl.state == 4'd3) begin
      if (ring_hz > search_fmax) search_fmax = ring_hz;
      if (ring_hz < search_fmin) search_fmin = ring_hz;
    end

  // clear the stamps at each reload
  always @(posedge reload) begin
    lock_entries = 0;
    flag_count = 0;
    lol_count = 0;
    state_trace = '0;
    state_changes = 0;
    p_moves_open = 0;
    p_moves_closed = 0;
    search_fmax = 0.0;
    search_fmin = 1e30;
  end

endmodule
