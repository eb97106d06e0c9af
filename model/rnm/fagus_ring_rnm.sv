// FAGUS ring oscillator model
`timescale 1ps/1fs

// A phase accumulator on
//   f = f_band (1 + drift (T - T0)) (1 + offset) + Kvi (vi - vcm) + Kvp (vp - vcm)
// with vp and vi as the filter publishes them, so that over one filter segment
//   cycles(t) = a t + b t^2 + c (1 - exp(-t / tau))
//   a = f_hold + Kvi (vi - vcm) + Kvp (vp_final - vcm),  b = Kvi vi_slope / 2,
//   c = Kvp (vp - vp_final) tau.
// The divider asks for a number of cycles; the ring reports the instant they are done,
// found by Newton's method on cycles(t), and its frequency then.
module fagus_ring_rnm (
  input  real        vp,
  input  real        vi,
  input  real        vp_final,
  input  real        vi_slope,
  input  real        tau_p,
  input  int         segment,
  input  real        vcm,
  input  logic [3:0] band,
  input  logic       rst,
  input  real        temp_c,
  input  real        offset,      // bench hook: a fractional frequency offset
  input  int         request,
  input  real        cycles,
  input  logic       reload,      // read the parameters again
  output int         reached,
  output real        freq_hz,
  output int         violations
);
  import fagus_rnm_pkg::*;

  real band_hz [16];
  real kvi, kvp, drift, temp_nom;
  real f_hold = 0.0, a_control = 0.0, b = 0.0, c = 0.0, tau = 1.0;
  real t_last = 0.0, togo = 0.0;
  bit  running, waiting;
  int  wanted, token, alarm;

  task automatic load();
    real first_ghz, step;
    first_ghz = rnm_param("band0_ghz", 3.30);
    step      = rnm_param("band_step", 0.06);
    for (int k = 0; k < 16; k++)
      band_hz[k] = rnm_param($sformatf("band%0d_ghz", k), first_ghz * (1.0 + step) ** k) * 1e9;
    kvi        = rnm_param("kvi_ghz_per_v", 2.16) * 1e9;
    kvp        = rnm_param("kvp_ghz_per_v", 7.40) * 1e9;
    drift      = rnm_param("drift_ppm_per_c", -100.0) * 1e-6;
    temp_nom   = rnm_param("temp_nom_c", 27.0);
    violations = 0;
  endtask

  // phase over t from the last update, and the frequency at t
  function automatic real cycles_in(input real t);
    cycles_in = (f_hold + a_control) * t + b * t * t;
    if (c != 0.0) cycles_in += c * (1.0 - $exp(-t / tau));
  endfunction

  function automatic real rate(input real t);
    rate = f_hold + a_control + 2.0 * b * t;
    if (c != 0.0) rate += c / tau * $exp(-t / tau);
  endfunction

  // advance the phase to now and move the coefficients' time origin with it; a vp tail
  // worth less than 1e-9 cycles is dropped
  task automatic catch_up();
    real t, decay;
    t = ($realtime - t_last) * 1e-12;
    if (t > 0.0) begin
      decay = (c != 0.0) ? $exp(-t / tau) : 1.0;
      if (running) togo -= (f_hold + a_control) * t + b * t * t + c * (1.0 - decay);
      a_control += 2.0 * b * t;
      c *= decay;
      if (c < 1e-9 && c > -1e-9) c = 0.0;
      t_last = $realtime;
    end
  endtask

  task automatic retune();
    f_hold = band_hz[band] * (1.0 + drift * (temp_c - temp_nom)) * (1.0 + offset);
  endtask

  // schedule the instant the requested cycles are done, to the 1 fs time step
  task automatic arm();
    real dt, slope, change;
    token++;
    if (!waiting || !running) return;
    slope = rate(0.0);
    if (slope <= 0.0) begin
      violations++;
      $error("ring frequency %0.3g Hz is not positive", slope);
      return;
    end
    dt = togo > 0.0 ? togo / slope : 0.0;
    if (b != 0.0 || c != 0.0)
      for (int k = 0; k < 40; k++) begin
        change = (cycles_in(dt) - togo) / rate(dt);
        dt -= change;
        if (dt < 0.0) dt = 0.0;
        if (change < 1e-15 && change > -1e-15) break;
      end
    alarm <= #(dt * 1e12) token;
  endtask

  initial load();

  always @(posedge reload) begin
    catch_up();
    load();
    retune();
    waiting = 1'b0;
    arm();
  end

  // filter segment: take vp and vi as they are now
  always @(segment) begin
    catch_up();
    a_control = kvi * (vi - vcm) + kvp * (vp_final - vcm);
    b         = 0.5 * kvi * vi_slope;
    c         = kvp * (vp - vp_final) * tau_p;
    tau       = tau_p;
    arm();
  end

  always @(band, temp_c, offset) begin
    catch_up();
    retune();
    arm();
  end

  // reset holds the phase
  always @(rst) begin
    catch_up();
    running = rst !== 1'b1;
    arm();
  end

  always @(request) begin
    catch_up();
    wanted  = request;
    togo    = cycles;
    waiting = cycles > 0.0;
    arm();
  end

  always @(alarm)
    if (alarm == token) begin
      catch_up();
      waiting = 1'b0;
      freq_hz = rate(0.0);
      reached <= wanted;
    end

endmodule
