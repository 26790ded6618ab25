// Start-up sequencer around the relock control, holding the active codes and driving every output.
`timescale 1ps / 1ps

module faiplace_sequencer #(
    parameter int MID_CODE      = 64,
    parameter int ICP_CAL       = 25,
    parameter int K1_CAL        = 14,
    parameter int GEAR_REF      = 0,
    parameter int ICP_REF       = 20,
    parameter int BOOST_REF     = 24,
    parameter int K1_REF        = 18,
    parameter int K2_REF        = 13,
    parameter int BIAS_CYCLES   = 64,
    parameter int PRESET_CYCLES = 24
) (
    input  logic       ref_clk,
    input  logic       rst_n,

    // REGISTER BLOCK
    input  logic       enable,
    input  logic       soft_reset,
    input  logic       start_cal,
    input  logic       relock_request,
    input  logic [2:0] shadow_nsel,
    input  logic [3:0] shadow_band,
    input  logic [6:0] shadow_icp,
    input  logic [5:0] shadow_boost,
    input  logic [5:0] shadow_k1,
    input  logic [5:0] shadow_k2,
    input  logic [6:0] shadow_vr,
    input  logic [2:0] shadow_gear,
    output logic       hold,
    output logic       drain,
    output logic       cal_write,
    output logic       cal_done,
    output logic       cal_failed,
    output logic       loss,
    output logic       timeout,         // the relock control has just released the feedback
    output logic       locked_now,
    output logic [3:0] state_now,

    // BAND SEARCH
    output logic       search_run,
    input  logic       search_done,
    input  logic [3:0] search_band,

    // CALIBRATION
    output logic       cal_run,
    output logic [2:0] nsel_active,
    input  logic       cal_ok,
    input  logic       cal_bad,
    input  logic [3:0] cal_band,
    input  logic [6:0] cal_icp,
    input  logic [5:0] cal_boost,
    input  logic [5:0] cal_k1,
    input  logic [5:0] cal_k2,
    input  logic [6:0] cal_vr,
    input  logic [3:0] drive_band,
    input  logic [6:0] drive_vr,
    input  logic       drive_preset,
    input  logic       drive_force_up,
    input  logic       drive_engage,
    input  logic       drive_osc_en,

    // RELOCK CONTROL
    output logic       relock_rst_n,
    output logic       relock_req,
    output logic       vr_from_dac,
    output logic [5:0] k1_preset,
    output logic [5:0] k2_preset,
    output logic [5:0] boost_preset,
    output logic [2:0] gear_step,
    input  logic       relock_preset,
    input  logic       relock_pfd_rst,
    input  logic       relock_engage,
    input  logic       relock_relock,
    input  logic       relock_gear,
    input  logic       relock_retake,
    input  logic       relock_vr_sel,
    input  logic [5:0] relock_k1,
    input  logic [5:0] relock_k2,
    input  logic [5:0] relock_boost,
    input  logic [2:0] relock_ramp,
    input  logic       relock_locked,
    input  logic [2:0] relock_state,

    // OUTPUTS
    output logic       bias_en,
    output logic [2:0] nsel,
    output logic [3:0] band,
    output logic [6:0] icp,
    output logic [5:0] boost,
    output logic [2:0] ramp,
    output logic [5:0] k1,
    output logic [5:0] k2,
    output logic [6:0] vr_code,
    output logic       preset,
    output logic       pfd_rst,
    output logic       engage,
    output logic       relock,
    output logic       gear,
    output logic       retake,
    output logic       vr_sel,
    output logic       force_up,
    output logic       osc_en,
    output logic       locked,
    output logic       cal_fail,
    output logic [3:0] state
);

  localparam logic [3:0] IDLE      = 4'd0;
  localparam logic [3:0] BIAS      = 4'd1;
  localparam logic [3:0] SEARCH    = 4'd2;
  localparam logic [3:0] CALIBRATE = 4'd3;
  localparam logic [3:0] RELOCK    = 4'd4;
  localparam logic [3:0] MONITOR   = 4'd5;
  localparam logic [3:0] LOST      = 4'd6;
  localparam logic [3:0] FAIL      = 4'd7;

  // relock control states
  localparam logic [2:0] HANDOVER_PRESET  = 3'd0;
  localparam logic [2:0] HANDOVER_MONITOR = 3'd5;
  localparam logic [2:0] HANDOVER_LOST    = 3'd6;
  localparam logic [2:0] HANDOVER_NARROW  = 3'd7;

  // phase holds IDLE to CALIBRATE, FAIL, or RELOCK for the whole time the relock control runs
  logic [3:0] phase, phase_next;
  logic [6:0] timer;
  logic       enable_last, enable_rise;
  logic       settled, released, released_last;
  logic       first_request, user_request, step_request, restart;
  logic       commit, changes, start_taken, search_again;

  logic [3:0] band_active;
  logic [6:0] icp_active;
  logic [5:0] boost_active, k1_active, k2_active;
  logic [6:0] vr_active;
  logic [2:0] gear_active;

  // STATE SEEN OUTSIDE
  always_comb begin
    state_now = phase;
    if (phase == RELOCK && relock_state == HANDOVER_MONITOR) state_now = MONITOR;
    if (phase == RELOCK && relock_state == HANDOVER_LOST)    state_now = LOST;
  end

  assign released   = phase == RELOCK && relock_state == HANDOVER_NARROW;
  assign settled    = state_now == MONITOR || state_now == LOST || released;
  assign loss       = state_now == LOST;
  assign timeout    = released && !released_last;
  assign locked_now = phase == RELOCK && relock_locked;
  assign cal_failed = phase == FAIL;

  // REQUESTS
  // The state feedback takes V_R when engage rises, from whatever vr_sel selects then. A relock
  // whose V_R must come from the DAC (new N, band or V_R, and every relock after a loss of lock)
  // therefore restarts the relock control in its preset, where V_R tracks the DAC and the filter
  // sits at the new code. It is requested in the last of PRESET_CYCLES preset cycles, as after
  // calibration. Only a phase step at the same N goes straight to RELOCK from the held V_C1. A
  // request after a relock timeout is taken as after a loss of lock.
  assign enable_rise   = enable && !enable_last;
  assign user_request  = relock_request && settled;
  assign changes       = shadow_nsel != nsel_active || shadow_band != band_active || shadow_vr != vr_active;
  assign restart       = loss || (user_request && (changes || released));
  assign step_request  = user_request && !restart;
  assign first_request = phase == RELOCK && relock_state == HANDOVER_PRESET && timer == 7'(PRESET_CYCLES - 1);
  assign relock_req    = first_request || step_request;
  assign vr_from_dac   = !step_request;
  assign start_taken   = start_cal && phase != IDLE;
  assign commit        = enable_rise || user_request || start_taken;

  // The relock control latches its presets as it enters RELOCK. A phase step commits in that same
  // cycle, so it takes the shadows.
  assign k1_preset    = step_request ? shadow_k1 : k1_active;
  assign k2_preset    = step_request ? shadow_k2 : k2_active;
  assign boost_preset = step_request ? shadow_boost : boost_active;
  assign gear_step    = step_request ? shadow_gear : gear_active;

  // WRITES HELD
  // From the request to MONITOR, the preset included. A start of calibration abandons whatever
  // the held writes waited for, so it drains them into the codes it commits.
  assign hold  = phase == SEARCH || phase == CALIBRATE ||
                 (phase == RELOCK && (step_request || restart || !settled));
  assign drain = state_now == IDLE || state_now == MONITOR || state_now == LOST || state_now == FAIL ||
                 released || start_taken;

  // PHASE
  // A start of calibration in BIAS only commits, because the calibration follows the bias wait
  // anyway. In SEARCH it drops the band search for one cycle, so the search starts again.
  always_comb begin
    phase_next = phase;
    if (enable_rise) phase_next = BIAS;
    else if (soft_reset || !enable) phase_next = IDLE;
    else begin
      case (phase)
        BIAS:      if (timer == 7'(BIAS_CYCLES - 1)) phase_next = SEARCH;
        SEARCH:    if (search_done && !start_cal) phase_next = CALIBRATE;
        CALIBRATE: if (start_cal) phase_next = SEARCH;
                   else if (cal_ok) phase_next = RELOCK;
                   else if (cal_bad) phase_next = FAIL;
        RELOCK:    if (start_cal) phase_next = SEARCH;
        FAIL:      if (start_cal) phase_next = SEARCH;
        default: ;
      endcase
    end
  end

  assign cal_write  = phase == CALIBRATE && phase_next == RELOCK;
  assign search_run = phase == SEARCH && !search_again;
  assign cal_run    = phase == CALIBRATE;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      phase         <= IDLE;
      timer         <= '0;
      enable_last   <= 1'b0;
      relock_rst_n  <= 1'b0;
      cal_done      <= 1'b0;
      search_again  <= 1'b0;
      released_last <= 1'b0;
    end else begin
      phase         <= phase_next;
      enable_last   <= enable;
      relock_rst_n  <= phase_next == RELOCK && !restart;
      search_again  <= phase == SEARCH && phase_next == SEARCH && start_cal;
      released_last <= released;
      if (phase_next != phase || restart) timer <= '0;
      else if (timer != '1)               timer <= timer + 7'd1;
      if (cal_write)                                    cal_done <= 1'b1;
      else if (phase_next == SEARCH && phase != SEARCH) cal_done <= 1'b0;
    end
  end

  // ACTIVE CODES
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      nsel_active  <= 3'd2;
      band_active  <= 4'd8;
      icp_active   <= 7'(ICP_REF);
      boost_active <= 6'(BOOST_REF);
      k1_active    <= 6'(K1_REF);
      k2_active    <= 6'(K2_REF);
      vr_active    <= 7'd64;
      gear_active  <= 3'(GEAR_REF);
    end else if (commit) begin
      nsel_active  <= shadow_nsel;
      band_active  <= shadow_band;
      icp_active   <= shadow_icp;
      boost_active <= shadow_boost;
      k1_active    <= shadow_k1;
      k2_active    <= shadow_k2;
      vr_active    <= shadow_vr;
      gear_active  <= shadow_gear;
    end else if (cal_write) begin
      band_active  <= cal_band;
      icp_active   <= cal_icp;
      boost_active <= cal_boost;
      k1_active    <= cal_k1;
      k2_active    <= cal_k2;
      vr_active    <= cal_vr;
      gear_active  <= 3'(GEAR_REF);
    end
  end

  // OUTPUTS
  // Every output is a flip-flop fed from the active codes, the band search, the calibration or the
  // relock control, so it follows its source one reference cycle later.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      bias_en  <= 1'b0;
      nsel     <= '0;
      band     <= '0;
      icp      <= '0;
      boost    <= '0;
      ramp     <= '0;
      k1       <= '0;
      k2       <= '0;
      vr_code  <= 7'd64;
      preset   <= 1'b1;
      engage   <= 1'b0;
      relock   <= 1'b0;
      gear     <= 1'b0;
      retake   <= 1'b0;
      vr_sel   <= 1'b0;
      force_up <= 1'b0;
      osc_en   <= 1'b0;
      locked   <= 1'b0;
      cal_fail <= 1'b0;
      state    <= IDLE;
    end else begin
      bias_en  <= phase != IDLE;
      nsel     <= phase == IDLE ? 3'd0 : nsel_active;
      band     <= phase == IDLE ? 4'd0 : band_active;
      icp      <= phase == IDLE ? 7'd0 : icp_active;
      boost    <= '0;
      ramp     <= '0;
      k1       <= '0;
      k2       <= '0;
      vr_code  <= vr_active;
      preset   <= 1'b1;
      engage   <= 1'b0;
      relock   <= 1'b0;
      gear     <= 1'b0;
      retake   <= 1'b0;
      vr_sel   <= phase != IDLE;
      force_up <= 1'b0;
      osc_en   <= 1'b0;
      locked   <= 1'b0;
      cal_fail <= phase == FAIL;
      state    <= state_now;

      case (phase)
        SEARCH: begin
          band    <= search_band;
          vr_code <= 7'(MID_CODE);
        end

        CALIBRATE: begin
          band     <= drive_band;
          icp      <= 7'(ICP_CAL);
          vr_code  <= drive_vr;
          preset   <= drive_preset;
          force_up <= drive_force_up;
          engage   <= drive_engage;
          k1       <= drive_engage ? 6'(K1_CAL) : 6'd0;
          osc_en   <= drive_osc_en;
        end

        RELOCK: begin
          boost  <= relock_boost;
          ramp   <= relock_ramp;
          k1     <= relock_k1;
          k2     <= relock_k2;
          preset <= relock_preset;
          engage <= relock_engage;
          relock <= relock_relock;
          gear   <= relock_gear;
          retake <= relock_retake;
          vr_sel <= relock_vr_sel;
          locked <= relock_locked;
        end

        default: ;
      endcase
    end
  end

  // The detector reset stays on the falling edge, as in the relock control.
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) pfd_rst <= 1'b1;
    else        pfd_rst <= phase != RELOCK || relock_pfd_rst;
  end

endmodule
