// FAGUS feedback divider model
`timescale 1ps/1fs

module fagus_div_rnm (
  input  logic [3:0] p,
  input  logic       rst,
  input  int         reached,
  input  real        freq_hz,
  input  logic       reload,
  output int         request,
  output real        cycles,
  output logic       fb,
  output int         violations
);
  import fagus_rnm_pkg::*;

  real delay_ps, fmin_hz, fmax_hz;
  int  first_lead, high_cycles;

  task automatic load();
    delay_ps     = rnm_param("div_delay_ps", 80.0);        // ring edge to fb rising edge
    fmin_hz      = rnm_param("div_fmin_ghz", 1.5) * 1e9;   // range measured to divide right
    fmax_hz      = rnm_param("div_fmax_ghz", 7.0) * 1e9;
    // the first fb edge after the release follows ring edge N - first_lead: the 16th at N = 20
    // and the 12th at N = 16 in the transistor divider (loop bench's check runs)
    first_lead   = int'(rnm_param("div_first_lead", 4.0));
    high_cycles  = int'(rnm_param("div_high_cycles", 8.0));    // fb high time, ring periods
    violations   = 0;
  endtask

  task automatic ask(input real count);
    cycles = count;
    request <= request + 1;
  endtask

  initial begin
    request = 0;
    fb = 1'b0;
    load();
  end

  always @(posedge reload) load();

  always @(posedge rst) begin
    ask(0.0);
    fb <= #(delay_ps) 1'b0;
  end

  always @(negedge rst) ask(16 + p - first_lead);

  // raise fb after each count (N = 16 + p, read at each fb rising edge), and count inputs
  // outside the measured range, where the real divider miscounts
  always @(reached)
    if (reached == request && rst === 1'b0) begin
      if (freq_hz < fmin_hz || freq_hz > fmax_hz) begin
        violations++;
        if (violations <= 10)
          $error("divider input %0.3f GHz outside its range %0.2f-%0.2f GHz",
                 freq_hz * 1e-9, fmin_hz * 1e-9, fmax_hz * 1e-9);
      end
      fb <= #(delay_ps) 1'b1;
      fb <= #(delay_ps + high_cycles / freq_hz * 1e12) 1'b0;
      ask(16 + p);
    end

endmodule
