// FAGUS control logic

module fagus_ctrl #(
  parameter int         BIAS_WAIT    = 6250,   // 25 us at 250 MHz
  parameter int         LOCK_TIMEOUT = 16384,
  parameter int         VI_HOLD      = 64,
  parameter logic [4:0] NDIV_RESET   = 5'd20
) (
  input  logic        ref_clk,
  input  logic        rst_n,

  // analog side
  input  logic        fb,
  input  logic        early,
  input  logic        vi_lo,
  input  logic        vi_hi,
  output logic [3:0]  band,
  output logic [4:0]  trim,
  output logic [3:0]  p,
  output logic        pump_en,
  output logic        frc_up,
  output logic        frc_dn,
  output logic        hold,
  output logic        osc_rst,
  output logic        div_rst,
  output logic        bias_fast,
  output logic        locked,

  // register bus
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata
);

  // register map
  localparam logic [3:0] CTRL       = 4'h0;
  localparam logic [3:0] STATUS     = 4'h1;
  localparam logic [3:0] BAND       = 4'h2;
  localparam logic [3:0] TRIM       = 4'h3;
  localparam logic [3:0] CAL_TARGET = 4'h4;
  localparam logic [3:0] CAL_MEAS   = 4'h5;
  localparam logic [3:0] FMON_WIN   = 4'h6;
  localparam logic [3:0] FMON_THR   = 4'h7;
  localparam logic [3:0] FMON_DELTA = 4'h8;
  localparam logic [3:0] PMON_WIN   = 4'h9;
  localparam logic [3:0] PMON_ACC   = 4'hA;

  // sequence timing in reference cycles
  localparam int SEARCH_SETTLE = 32;
  localparam int SEARCH_COUNT  = 256;
  localparam int SEARCH_STEP   = 16;     // one band step, about 6 % of the count
  localparam int CAL_SETTLE    = 16;
  localparam int CAL_WIN       = 1024;
  localparam int CAL_WIN_FINAL = 4096;
  localparam int LOCK_CYCLES   = 1024;
  localparam int RELOCKS       = 3;
  localparam int CLEAR_CYCLES  = 65536;  // LOCKED held this long clears the relock count

  // A window of W sums to at most +/-W, so the 16-bit signed PMON_ACC holds W up to 32767.
  localparam logic [15:0] PMON_WIN_MAX = 16'd32767;

  typedef enum logic [3:0] {
    S_RESET     = 4'd0,
    S_BIAS_WAIT = 4'd1,
    S_SEARCH    = 4'd2,
    S_CAL       = 4'd3,
    S_CLOSE     = 4'd4,
    S_LOCK_WAIT = 4'd5,
    S_LOCKED    = 4'd6,
    S_LOL       = 4'd7,
    S_FAIL      = 4'd8
  } state_t;

  state_t state;
  logic [2:0] step;
  logic [15:0] timer;
  logic rst_n_ref;

  // release reset on the reference clock
  fagus_reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_n_sync(rst_n_ref));

  // synchronise the asynchronous inputs
  logic early_s, vi_lo_s, vi_hi_s, vi_out;

  fagus_sync #(.WIDTH(3)) input_sync (
    .clk(ref_clk), .rst_n(rst_n_ref),
    .d({early, vi_lo, vi_hi}), .q({early_s, vi_lo_s, vi_hi_s})
  );
  assign vi_out = vi_lo_s | vi_hi_s;

  // count fb edges and reference cycles, and take their difference D
  logic [15:0] fb_count, ref_count, d_now, d_last;

  fagus_fb_counter fb_counter (.fb(fb), .ref_clk(ref_clk), .rst_n(rst_n_ref), .count(fb_count));

  always_ff @(posedge ref_clk or negedge rst_n_ref)
    if (!rst_n_ref) begin
      ref_count <= '0;
      d_last    <= '0;
    end else begin
      ref_count <= ref_count + 16'd1;
      d_last    <= d_now;
    end

  assign d_now = fb_count - ref_count;

  // registers written from the bus
  logic        enable;
  logic [4:0]  ndiv;
  logic [9:0]  cal_target;
  logic [15:0] fmon_win, fmon_thr, pmon_win;
  logic        refused, retune, restart, fmon_rearm;
  logic        write_ndiv_ok;

  assign write_ndiv_ok = wdata[12:8] >= 5'd16 && wdata[12:8] <= 5'd20;

  // refuse out-of-range writes: change nothing, set the refused flag
  always_ff @(posedge ref_clk or negedge rst_n_ref)
    if (!rst_n_ref) begin
      enable     <= 1'b1;
      ndiv       <= NDIV_RESET;
      cal_target <= 10'd84;
      fmon_win   <= 16'd512;
      fmon_thr   <= 16'd2;
      pmon_win   <= 16'd1024;
      refused    <= 1'b0;
      retune     <= 1'b0;
      restart    <= 1'b0;
      fmon_rearm <= 1'b0;
    end else begin
      retune     <= 1'b0;
      restart    <= 1'b0;
      fmon_rearm <= 1'b0;
      if (we)
        case (addr)
          CTRL:
            if (write_ndiv_ok) begin
              enable  <= wdata[0];
              restart <= wdata[1];
              ndiv    <= wdata[12:8];
              retune  <= wdata[12:8] != ndiv;
            end else begin
              refused <= 1'b1;
            end
          STATUS:
            if (wdata[10]) refused <= 1'b0;
          CAL_TARGET:
            if (wdata != 16'd0 && wdata < 16'd1024) cal_target <= wdata[9:0];
            else refused <= 1'b1;
          FMON_WIN:
            if (wdata != 16'd0 && wdata[2:0] == 3'd0) begin
              fmon_win   <= wdata;
              fmon_rearm <= 1'b1;
            end else begin
              refused <= 1'b1;
            end
          FMON_THR:
            if (wdata != 16'd0) fmon_thr <= wdata;
            else refused <= 1'b1;
          PMON_WIN:
            if (wdata != 16'd0 && wdata <= PMON_WIN_MAX) pmon_win <= wdata;
            else refused <= 1'b1;
          default: ;
        endcase
    end

  // monitors
  logic        fmon_arm, fmon_flag;
  logic [15:0] fmon_delta;
  logic signed [15:0] pmon_acc;

  // arm the frequency monitor in LOCKED, and again after a window write
  assign fmon_arm = state == S_LOCKED && !fmon_rearm;

  fagus_fmon fmon (
    .clk(ref_clk), .rst_n(rst_n_ref), .arm(fmon_arm), .d(d_now),
    .win(fmon_win), .thr(fmon_thr), .flag(fmon_flag), .delta(fmon_delta)
  );

  fagus_pmon pmon (.clk(ref_clk), .rst_n(rst_n_ref), .early(early_s), .win(pmon_win), .acc(pmon_acc));

  // sequencer state
  logic        band_fail, cal_fail, fail;
  logic [1:0]  relocks;
  logic [2:0]  lol_cause;          // frequency monitor, vi window, lock timeout
  logic [15:0] count_start, count, count_prev, count_up;
  logic signed [15:0] dc, dc_prev, dc_error, dc_best_error, cal_meas;
  logic [4:0]  trim_best;
  logic        cal_final;
  logic [15:0] stable, vi_held;
  logic [16:0] lock_age;

  // count fb edges in the window that ends now
  assign count = fb_count - count_start;
  assign dc = $signed(count_up - count);
  assign dc_error = dc - $signed({6'd0, cal_target});

  // take the band below when its count is strictly closer to target
  function automatic logic below_is_closer(input logic [15:0] above, input logic [15:0] below);
    below_is_closer = (16'(SEARCH_COUNT) - below) < (above - 16'(SEARCH_COUNT));
  endfunction

  function automatic logic [15:0] magnitude(input logic signed [15:0] value);
    magnitude = value[15] ? 16'(-value) : 16'(value);
  endfunction

  always_ff @(posedge ref_clk or negedge rst_n_ref)
    if (!rst_n_ref) begin
      state         <= S_RESET;
      step          <= '0;
      timer         <= '0;
      band          <= '0;
      trim          <= 5'd16;
      p             <= 4'(NDIV_RESET - 5'd16);
      pump_en       <= 1'b0;
      frc_up        <= 1'b0;
      frc_dn        <= 1'b0;
      hold          <= 1'b1;
      osc_rst       <= 1'b1;
      div_rst       <= 1'b1;
      bias_fast     <= 1'b1;
      locked        <= 1'b0;
      band_fail     <= 1'b0;
      cal_fail      <= 1'b0;
      fail          <= 1'b0;
      relocks       <= '0;
      lol_cause     <= '0;
      count_start   <= '0;
      count_prev    <= '0;
      count_up      <= '0;
      dc_prev       <= '0;
      dc_best_error <= '0;
      trim_best     <= '0;
      cal_meas      <= '0;
      cal_final     <= 1'b0;
      stable        <= '0;
      vi_held       <= '0;
      lock_age      <= '0;
    end else if (!enable) begin
      // Return to RESET and clear the flags, the relock count and the loss cause, so that the
      // next enable starts afresh.
      state     <= S_RESET;
      pump_en   <= 1'b0;
      frc_up    <= 1'b0;
      frc_dn    <= 1'b0;
      hold      <= 1'b1;
      osc_rst   <= 1'b1;
      div_rst   <= 1'b1;
      bias_fast <= 1'b1;
      locked    <= 1'b0;
      band_fail <= 1'b0;
      cal_fail  <= 1'b0;
      fail      <= 1'b0;
      relocks   <= '0;
      lol_cause <= '0;
    end else if ((retune || restart) && state > S_BIAS_WAIT) begin
      // Open the loop and search again on a new ratio or a restart. p follows in SEARCH.
      state   <= S_SEARCH;
      step    <= 3'd0;
      timer   <= 16'd3;
      pump_en <= 1'b0;
      frc_up  <= 1'b0;
      frc_dn  <= 1'b0;
      hold    <= 1'b1;
      locked  <= 1'b0;
      if (restart || state == S_FAIL) begin
        band_fail <= 1'b0;
        cal_fail  <= 1'b0;
        fail      <= 1'b0;
        relocks   <= '0;
      end
    end else begin
      timer <= timer - 16'd1;

      case (state)
        S_RESET: begin
          state <= S_BIAS_WAIT;
          timer <= 16'(BIAS_WAIT - 1);
        end

        // hold the ring and divider while the bias settles
        S_BIAS_WAIT:
          if (timer == 16'd0) begin
            osc_rst   <= 1'b0;
            bias_fast <= 1'b0;
            state     <= S_SEARCH;
            step      <= 3'd0;
            timer     <= 16'd3;
          end

        // search the bands with the loop open and vi held
        S_SEARCH:
          case (step)
            3'd0: begin
              hold    <= 1'b1;
              pump_en <= 1'b0;
              div_rst <= 1'b1;
              if (timer == 16'd0) begin
                band  <= '0;
                p     <= 4'(ndiv - 5'd16);
                step  <= 3'd1;
                timer <= 16'd3;
              end
            end
            3'd1:
              if (timer == 16'd0) begin
                div_rst <= 1'b0;
                step    <= 3'd2;
                timer   <= 16'(SEARCH_SETTLE - 1);
              end
            3'd2:
              if (timer == 16'd0) begin
                count_start <= fb_count;
                step        <= 3'd3;
                timer       <= 16'(SEARCH_COUNT - 1);
              end
            default:
              if (timer == 16'd0) begin
                if (count >= 16'(SEARCH_COUNT)) begin
                  if (band == 4'd0 && count >= 16'(SEARCH_COUNT + SEARCH_STEP)) begin
                    band_fail <= 1'b1;
                    fail      <= 1'b1;
                    state     <= S_FAIL;
                  end else begin
                    if (band != 4'd0 && below_is_closer(count, count_prev)) band <= band - 4'd1;
                    state <= S_CAL;
                    step  <= 3'd0;
                  end
                end else if (band == 4'd15) begin
                  band_fail <= 1'b1;
                  fail      <= 1'b1;
                  state     <= S_FAIL;
                end else begin
                  count_prev <= count;
                  band       <= band + 4'd1;
                  step       <= 3'd2;
                  timer      <= 16'(SEARCH_SETTLE - 1);
                end
              end
          endcase

        // calibrate the gain: force CP_P at Ip/4 up, then down, with the loop open
        S_CAL:
          case (step)
            3'd0: begin
              trim          <= '0;
              trim_best     <= '0;
              dc_prev       <= '0;
              dc_best_error <= 16'sh7fff;
              cal_final     <= 1'b0;
              step          <= 3'd1;
            end
            3'd1: begin
              frc_up <= 1'b1;
              frc_dn <= 1'b0;
              timer  <= 16'(CAL_SETTLE - 1);
              step   <= 3'd2;
            end
            3'd2:
              if (timer == 16'd0) begin
                count_start <= fb_count;
                timer       <= cal_final ? 16'(CAL_WIN_FINAL - 1) : 16'(CAL_WIN - 1);
                step        <= 3'd3;
              end
            3'd3:
              if (timer == 16'd0) begin
                count_up <= count;
                frc_up   <= 1'b0;
                frc_dn   <= 1'b1;
                timer    <= 16'(CAL_SETTLE - 1);
                step     <= 3'd4;
              end
            3'd4:
              if (timer == 16'd0) begin
                count_start <= fb_count;
                timer       <= cal_final ? 16'(CAL_WIN_FINAL - 1) : 16'(CAL_WIN - 1);
                step        <= 3'd5;
              end
            default:
              if (timer == 16'd0) begin
                frc_dn <= 1'b0;
                if (cal_final) begin
                  cal_meas <= dc;
                  state    <= S_CLOSE;
                  step     <= 3'd0;
                  timer    <= 16'd3;
                end else if (!dc_error[15]) begin
                  // take the first code at or past target, or the one below if closer
                  if (trim != 5'd0 && magnitude(dc_prev - $signed({6'd0, cal_target})) < 16'(dc_error))
                    trim <= trim - 5'd1;
                  cal_final <= 1'b1;
                  step      <= 3'd1;
                end else begin
                  if (magnitude(dc_error) < 16'(dc_best_error)) begin
                    dc_best_error <= 16'(magnitude(dc_error));
                    trim_best     <= trim;
                  end
                  if (trim == 5'd31) begin
                    // keep the nearest code when none reaches target
                    cal_fail  <= 1'b1;
                    if (magnitude(dc_error) >= 16'(dc_best_error)) trim <= trim_best;
                    cal_final <= 1'b1;
                  end else begin
                    dc_prev <= dc;
                    trim    <= trim + 5'd1;
                  end
                  step <= 3'd1;
                end
              end
          endcase

        // release the divider on a reference edge, then the pumps
        S_CLOSE:
          case (step)
            3'd0: begin
              div_rst <= 1'b1;
              if (timer == 16'd0) begin
                step  <= 3'd1;
                timer <= 16'd0;
              end
            end
            3'd1: begin
              div_rst <= 1'b0;
              step    <= 3'd2;
              timer   <= 16'd2;
            end
            default:
              if (timer == 16'd0) begin
                hold     <= 1'b0;
                pump_en  <= 1'b1;
                stable   <= '0;
                lock_age <= '0;
                state    <= S_LOCK_WAIT;
              end
          endcase

        // lock after LOCK_CYCLES with no cycle slip and vi inside its window
        S_LOCK_WAIT: begin
          lock_age <= lock_age + 17'd1;
          if (d_now != d_last || vi_out) stable <= '0;
          else stable <= stable + 16'd1;
          if (stable == 16'(LOCK_CYCLES - 1) && d_now == d_last && !vi_out) begin
            locked   <= 1'b1;
            vi_held  <= '0;
            lock_age <= '0;
            state    <= S_LOCKED;
          end else if (lock_age == 17'(LOCK_TIMEOUT - 1)) begin
            lol_cause <= 3'b100;
            state     <= S_LOL;
            timer     <= 16'd3;
          end
        end

        S_LOCKED: begin
          if (lock_age != 17'(CLEAR_CYCLES)) lock_age <= lock_age + 17'd1;
          if (lock_age == 17'(CLEAR_CYCLES - 1)) relocks <= '0;
          vi_held <= vi_out ? vi_held + 16'd1 : 16'd0;
          if (fmon_flag || vi_held == 16'(VI_HOLD - 1)) begin
            lol_cause <= {1'b0, vi_held == 16'(VI_HOLD - 1), fmon_flag};
            locked    <= 1'b0;
            hold      <= 1'b1;
            pump_en   <= 1'b0;
            state     <= S_LOL;
            timer     <= 16'd3;
          end
        end

        // relock after a loss, up to RELOCKS times
        S_LOL: begin
          hold    <= 1'b1;
          pump_en <= 1'b0;
          locked  <= 1'b0;
          if (timer == 16'd0) begin
            if (relocks == 2'(RELOCKS)) begin
              fail  <= 1'b1;
              state <= S_FAIL;
            end else begin
              relocks <= relocks + 2'd1;
              state   <= S_SEARCH;
              step    <= 3'd0;
              timer   <= 16'd3;
            end
          end
        end

        // hold the loop open at the last band after a failure
        default: begin
          hold    <= 1'b1;
          pump_en <= 1'b0;
          frc_up  <= 1'b0;
          frc_dn  <= 1'b0;
          locked  <= 1'b0;
          timer   <= '0;
        end
      endcase
    end

  // read the registers
  always_ff @(posedge ref_clk or negedge rst_n_ref)
    if (!rst_n_ref) rdata <= '0;
    else
      case (addr)
        CTRL:       rdata <= {3'd0, ndiv, 6'd0, 1'b0, enable};
        STATUS:     rdata <= {lol_cause, refused, relocks, fail, cal_fail, band_fail, locked, state};
        BAND:       rdata <= {12'd0, band};
        TRIM:       rdata <= {11'd0, trim};
        CAL_TARGET: rdata <= {6'd0, cal_target};
        CAL_MEAS:   rdata <= cal_meas;
        FMON_WIN:   rdata <= fmon_win;
        FMON_THR:   rdata <= fmon_thr;
        FMON_DELTA: rdata <= fmon_delta;
        PMON_WIN:   rdata <= pmon_win;
        PMON_ACC:   rdata <= pmon_acc;
        default:    rdata <= '0;
      endcase

endmodule
