// FAGUS logic on the model: monitor figures
`timescale 1ps/1fs

module fagus_model_tb;
  import fagus_rnm_pkg::*;

  parameter int BIAS_WAIT = 6250;

  localparam logic [3:0] SEARCH = 4'd2, CAL = 4'd3, LOCKED = 4'd6;

  logic        ref_clk = 1'b0, rst_n = 1'b0, we = 1'b0;
  logic [3:0]  addr = '0;
  logic [15:0] wdata = '0, rdata;
  logic [3:0]  band, p;
  logic [4:0]  trim;
  logic        pump_en, frc_up, frc_dn, hold, osc_rst, div_rst, bias_fast, locked;
  logic        fb, early, vi_lo, vi_hi;
  logic        loop_break = 1'b0, reload = 1'b0;
  real         temp_c, ring_offset = 0.0, vp, vi, ring_hz, half_period_ps;
  int          violations;
  bit          previous_flag = 1'b0;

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

  // drive the reference at fref_mhz, the die at the parameters' temperature
  initial begin
    half_period_ps = 0.5e6 / rnm_param("fref_mhz", 250.0);
    temp_c = rnm_param("temp_nom_c", 27.0);
    forever #(half_period_ps) ref_clk = !ref_clk;
  end

  // record the ring frequencies the divider counts at: with the loop open in SEARCH and CAL,
  // and over the whole run (the ring reports its frequency at each count the divider asks for),
  // with the state at the lowest and the highest
  real search_fmax = 0.0, search_fmin = 1e30, count_fmax = 0.0, count_fmin = 1e30;
  int  count_fmax_state = -1, count_fmin_state = -1;

  always @(ring_hz) begin
    if (ctrl.state == SEARCH || ctrl.state == CAL) begin
      if (ring_hz > search_fmax) search_fmax = ring_hz;
      if (ring_hz < search_fmin) search_fmin = ring_hz;
    end
    if (ring_hz > count_fmax) begin
      count_fmax = ring_hz;
      count_fmax_state = ctrl.state;
    end
    if (ring_hz < count_fmin) begin
      count_fmin = ring_hz;
      count_fmin_state = ctrl.state;
    end
  end

  // write the bus on the reference clock
  task automatic write(input logic [3:0] where, input logic [15:0] value);
    @(negedge ref_clk);
    addr = where;
    wdata = value;
    we = 1'b1;
    @(negedge ref_clk);
    we = 1'b0;
  endtask

  int ndiv, quiet, cycles, false_flags, detect_cycles, worst_detect, lock_cycles;
  real step;

  // wait for LOCKED, at most limit reference cycles
  task automatic wait_locked(input int limit, output int waited);
    waited = 0;
    while (ctrl.state != LOCKED && !ctrl.fail && waited < limit) begin
      @(posedge ref_clk);
      waited++;
    end
  endtask

  initial begin
    // read the ratio, the locked reference cycles watched for false flags and the ring's
    // fractional step for the detection figures (+rnm=FILE, the parameters, is read by each block)
    if (!$value$plusargs("ndiv=%d", ndiv)) ndiv = 20;
    if (!$value$plusargs("quiet=%d", quiet)) quiet = 4096;
    if (!$value$plusargs("step=%f", step)) step = 0.005;

    // release the reset, then write the ratio
    repeat (4) @(posedge ref_clk);
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    write(4'h0, {3'd0, 5'(ndiv), 8'h01});

    // start cold and wait for LOCKED
    wait_locked(400000, lock_cycles);
    $display("lock_cycles = %0d", lock_cycles);
    $display("band = %0d", band);
    $display("trim = %0d", trim);
    $display("cal_meas = %0d", $signed(ctrl.cal_meas));
    $display("band_fail = %0d", ctrl.band_fail);
    $display("cal_fail = %0d", ctrl.cal_fail);
    // print to 1 kHz: the bench runs the transistor divider at these frequencies
    $display("search_fmax_ghz = %0.6f", search_fmax * 1e-9);
    $display("search_fmin_ghz = %0.6f", search_fmin * 1e-9);
    if (ctrl.state != LOCKED) begin
      $display("locked = 0");
      $finish;
    end
    $display("locked = 1");

    // count flags on the locked loop: every flag is false
    false_flags = 0;
    for (cycles = 0; cycles < quiet; cycles++) begin
      @(posedge ref_clk);
      if (ctrl.fmon_flag && !previous_flag) false_flags++;
      previous_flag = ctrl.fmon_flag;
    end
    $display("false_flags = %0d", false_flags);
    $display("vi_v = %0.4f", vi);

    // break the loop and step the ring by +step, then by -step; the pumps are kept from the
    // filter while the step lasts, since a working loop would follow it
    worst_detect = 0;
    for (int sign = 1; sign >= -1; sign -= 2) begin
      wait_locked(400000, cycles);
      if (ctrl.state != LOCKED) begin
        $display("relocked = 0");
        $finish;
      end
      // place the two steps half a snapshot apart in the monitor's grid
      repeat (sign > 0 ? 1024 : 1024 + 32) @(posedge ref_clk);
      loop_break = 1'b1;
      ring_offset = sign * step;
      detect_cycles = 0;
      while (!ctrl.fmon_flag && detect_cycles < 8192) begin
        @(posedge ref_clk);
        detect_cycles++;
      end
      if (sign > 0) $display("detect_cycles_up = %0d", detect_cycles);
      else $display("detect_cycles_down = %0d", detect_cycles);
      if (detect_cycles > worst_detect) worst_detect = detect_cycles;
      loop_break = 1'b0;
      ring_offset = 0.0;
      while (ctrl.state == LOCKED) @(posedge ref_clk);
    end
    $display("detect_cycles = %0d", worst_detect);
    $display("count_fmax_ghz = %0.6f", count_fmax * 1e-9);
    $display("count_fmin_ghz = %0.6f", count_fmin * 1e-9);
    $display("count_fmax_state = %0d", count_fmax_state);
    $display("count_fmin_state = %0d", count_fmin_state);
    $display("violations = %0d", violations);
    $display("divider_range_violations = %0d", core.divider_violations);
    $finish;
  end

endmodule
