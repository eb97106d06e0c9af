// FAGUS ring oscillator model
`timescale 1ps/1fs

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

  real band_hz [16], kvi_band [16], kvp_band [16];
  real kvi_a, kvp_a, kvi_b, kvp_b;   // gains measured in band_a (N = 20) and band_b (N = 16)
  int  band_a, band_b;
  real kvi, kvp, drift, temp_nom;    // kvi and kvp: the gains of the band in use
  real f_hold = 0.0, tau = 1.0;
  // control voltages against vcm at the time origin t_last: vi and its slope, vp's final value
  // and its decaying distance from it
  real vi_dev = 0.0, vi_rate = 0.0, vp_dev = 0.0, vp_tail = 0.0;
  real t_last = 0.0, togo = 0.0;
  bit  running, waiting;
  int  wanted, token, alarm;

  // the gain in band k, linear in the band's frequency through two measured bands (band_1 and
  // band_2, each -1 where not measured), constant where one band is measured
  function automatic real band_gain(input int k, input real gain_1, input int band_1,
                                    input real gain_2, input int band_2);
    if (band_1 < 0 || band_2 < 0 || band_1 == band_2 || band_hz[band_1] == band_hz[band_2])
      band_gain = (band_1 < 0 && band_2 >= 0) ? gain_2 : gain_1;
    else
      band_gain = gain_1 + (gain_2 - gain_1) * (band_hz[k] - band_hz[band_1])
                                             / (band_hz[band_2] - band_hz[band_1]);
  endfunction

  task automatic load();
    real first_ghz, step;
    first_ghz = rnm_param("band0_ghz", 3.30);
    step      = rnm_param("band_step", 0.06);
    for (int k = 0; k < 16; k++)
      band_hz[k] = rnm_param($sformatf("band%0d_ghz", k), first_ghz * (1.0 + step) ** k) * 1e9;
    kvi_a  = rnm_param("kvi_ghz_per_v", 2.16) * 1e9;
    kvp_a  = rnm_param("kvp_ghz_per_v", 7.40) * 1e9;
    band_a = int'(rnm_param("kv_band", -1.0));
    kvi_b  = rnm_param("kvi_n16_ghz_per_v", kvi_a * 1e-9) * 1e9;
    kvp_b  = rnm_param("kvp_n16_ghz_per_v", kvp_a * 1e-9) * 1e9;
    band_b = int'(rnm_param("kv_n16_band", -1.0));
    if (band_a > 15 || band_b > 15)
      $fatal(1, "kv_band %0d or kv_n16_band %0d is not a band", band_a, band_b);
    for (int k = 0; k < 16; k++) begin
      kvi_band[k] = band_gain(k, kvi_a, band_a, kvi_b, band_b);
      kvp_band[k] = band_gain(k, kvp_a, band_a, kvp_b, band_b);
    end
    // default +136.8 ppm/C: the ring faster hot, as the model bench measured it at tt (lock band
    // at the lock vi, 25 and 55 C; commit dab010c, 23 December 2026), where no parameter file
    // gives the corner's own figure
    drift      = rnm_param("drift_ppm_per_c", 136.8) * 1e-6;
    temp_nom   = rnm_param("temp_nom_c", 27.0);
    violations = 0;
  endtask

  // f = f_hold + Kvi (vi - vcm) + Kvp (vp - vcm), with vi rising at vi_rate and vp decaying to
  // its final value with tau, so that from the time origin
  //   cycles(t) = a t + b t^2 + c (1 - exp(-t / tau))
  //   a = f_hold + Kvi vi_dev + Kvp vp_dev,  b = Kvi vi_rate / 2,  c = Kvp vp_tail tau
  function automatic real cycles_in(input real t);
    cycles_in = (f_hold + kvi * vi_dev + kvp * vp_dev) * t + 0.5 * kvi * vi_rate * t * t;
    if (vp_tail != 0.0) cycles_in += kvp * vp_tail * tau * (1.0 - $exp(-t / tau));
  endfunction

  function automatic real rate(input real t);
    rate = f_hold + kvi * (vi_dev + vi_rate * t) + kvp * vp_dev;
    if (vp_tail != 0.0) rate += kvp * vp_tail * $exp(-t / tau);
  endfunction

  // advance the phase to now and move the time origin with it; drop a vp tail worth less than
  // 1e-9 cycles
  task automatic catch_up();
    real t;
    t = ($realtime - t_last) * 1e-12;
    if (t > 0.0) begin
      if (running) togo -= cycles_in(t);
      vi_dev += vi_rate * t;
      if (vp_tail != 0.0) vp_tail *= $exp(-t / tau);
      if (kvp * vp_tail * tau < 1e-9 && kvp * vp_tail * tau > -1e-9) vp_tail = 0.0;
      t_last = $realtime;
    end
  endtask

  // take the band's frequency, drifted from its measured temperature and offset, and its gains
  task automatic retune();
    f_hold = band_hz[band] * (1.0 + drift * (temp_c - temp_nom)) * (1.0 + offset);
    kvi    = kvi_band[band];
    kvp    = kvp_band[band];
  endtask

  // schedule the instant the requested cycles are done, to the 1 fs time step, by Newton's
  // method on cycles(t)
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
    if (vi_rate != 0.0 || vp_tail != 0.0)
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

  // take vp and vi as the filter publishes them at the start of its segment
  always @(segment) begin
    catch_up();
    vi_dev  = vi - vcm;
    vi_rate = vi_slope;
    vp_dev  = vp_final - vcm;
    vp_tail = vp - vp_final;
    tau     = tau_p;
    arm();
  end

  always @(band, temp_c, offset) begin
    catch_up();
    retune();
    arm();
  end

  // hold the phase in reset
  always @(rst) begin
    catch_up();
    running = rst !== 1'b1;
    arm();
  end

  // count the cycles the divider asks for
  always @(request) begin
    catch_up();
    wanted  = request;
    togo    = cycles;
    waiting = cycles > 0.0;
    arm();
  end

  // report the count done, and the frequency then
  always @(alarm)
    if (alarm == token) begin
      catch_up();
      waiting = 1'b0;
      freq_hz = rate(0.0);
      reached <= wanted;
    end

endmodule
