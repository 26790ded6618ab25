// Faiplace logic: registers, start-up sequencer, band search, calibration and relock control.
`timescale 1ps / 1ps

module faiplace_logic (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       osc,
    input  logic       wide,
    input  logic [4:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_write,
    output logic [7:0] reg_rdata,
    output logic       bias_en,
    output logic [2:0] nsel,
    output logic [3:0] band,
    output logic [6:0] icp,
    output logic [5:0] boost,
    output logic [2:0] ramp,
    output logic [5:0] k1,           // signed
    output logic [5:0] k2,           // signed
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

  // The path is taken from the project root, where every tool is run (read_slang needs -I .).
  `include "rtl/faiplace_cal_constants.svh"

  // REGISTER BLOCK
  logic       enable, soft_reset, start_cal, relock_request;
  logic [2:0] shadow_nsel, shadow_gear;
  logic [3:0] shadow_band;
  logic [6:0] shadow_icp, shadow_vr;
  logic [5:0] shadow_boost, shadow_k1, shadow_k2;
  logic       hold, drain, cal_write, cal_done, cal_failed, loss, timeout, locked_now;
  logic [3:0] state_now;
  logic [3:0] result_band;

  // BAND SEARCH AND CALIBRATION
  logic        search_run, search_done, search_clear;
  logic [3:0]  search_band, search_chosen, search_read_band;
  logic [13:0] search_count;
  logic        cal_run, cal_ok, cal_bad, cal_fb_clear, cal_osc_clear;
  logic [2:0]  nsel_active;
  logic [3:0]  drive_band;
  logic [6:0]  drive_vr;
  logic        drive_preset, drive_force_up, drive_engage, drive_osc_en;
  logic [6:0]  code_icp, code_vr;
  logic [5:0]  code_boost, code_k1, code_k2;
  logic [13:0] result_low, result_mid, result_high, result_delay_low, result_delay_high;
  logic [7:0]  result_preset;
  logic [14:0] result_pump;
  logic [13:0] fb_count, osc_count;

  // RELOCK CONTROL
  logic       relock_rst_n, relock_req, vr_from_dac, relock_wide;
  logic [5:0] k1_preset, k2_preset, boost_preset;
  logic [2:0] gear_step;
  logic       relock_preset, relock_pfd_rst, relock_engage, relock_relock, relock_gear;
  logic       relock_retake, relock_vr_sel, relock_locked;
  logic [5:0] relock_k1, relock_k2, relock_boost;
  logic [2:0] relock_ramp, relock_state;

  faiplace_regs #(
      .ICP_REF  (ICP_REF),
      .BOOST_REF(BOOST_REF),
      .K1_REF   (K1_REF),
      .K2_REF   (K2_REF),
      .GEAR_REF (GEAR_REF)
  ) regs (
      .ref_clk          (ref_clk),
      .rst_n            (rst_n),
      .reg_addr         (reg_addr),
      .reg_wdata        (reg_wdata),
      .reg_write        (reg_write),
      .reg_rdata        (reg_rdata),
      .enable           (enable),
      .soft_reset       (soft_reset),
      .start_cal        (start_cal),
      .relock_request   (relock_request),
      .nsel             (shadow_nsel),
      .band             (shadow_band),
      .icp              (shadow_icp),
      .boost            (shadow_boost),
      .k1               (shadow_k1),
      .k2               (shadow_k2),
      .vr               (shadow_vr),
      .gear             (shadow_gear),
      .hold             (hold),
      .drain            (drain),
      .cal_write        (cal_write),
      .cal_band         (search_chosen),
      .cal_icp          (code_icp),
      .cal_boost        (code_boost),
      .cal_k1           (code_k1),
      .cal_k2           (code_k2),
      .cal_vr           (code_vr),
      .cal_gear         (3'(GEAR_REF)),
      .locked           (locked_now),
      .cal_done         (cal_done),
      .cal_fail         (cal_failed),
      .loss             (loss),
      .timeout          (timeout),
      .state            (state_now),
      .relock_state     (relock_state),
      .result_band      (result_band),
      .result_low       (result_low),
      .result_mid       (result_mid),
      .result_high      (result_high),
      .result_preset    (result_preset),
      .result_pump      (result_pump),
      .result_delay_low (result_delay_low),
      .result_delay_high(result_delay_high),
      .search_band      (search_chosen)
  );

  faiplace_sequencer #(
      .MID_CODE (MID_CODE),
      .ICP_CAL  (ICP_CAL),
      .K1_CAL   (K1_CAL),
      .GEAR_REF (GEAR_REF),
      .ICP_REF  (ICP_REF),
      .BOOST_REF(BOOST_REF),
      .K1_REF   (K1_REF),
      .K2_REF   (K2_REF)
  ) sequencer (
      .ref_clk       (ref_clk),
      .rst_n         (rst_n),
      .enable        (enable),
      .soft_reset    (soft_reset),
      .start_cal     (start_cal),
      .relock_request(relock_request),
      .shadow_nsel   (shadow_nsel),
      .shadow_band   (shadow_band),
      .shadow_icp    (shadow_icp),
      .shadow_boost  (shadow_boost),
      .shadow_k1     (shadow_k1),
      .shadow_k2     (shadow_k2),
      .shadow_vr     (shadow_vr),
      .shadow_gear   (shadow_gear),
      .hold          (hold),
      .drain         (drain),
      .cal_write     (cal_write),
      .cal_done      (cal_done),
      .cal_failed    (cal_failed),
      .loss          (loss),
      .timeout       (timeout),
      .locked_now    (locked_now),
      .state_now     (state_now),
      .search_run    (search_run),
      .search_done   (search_done),
      .search_band   (search_band),
      .cal_run       (cal_run),
      .nsel_active   (nsel_active),
      .cal_ok        (cal_ok),
      .cal_bad       (cal_bad),
      .cal_band      (search_chosen),
      .cal_icp       (code_icp),
      .cal_boost     (code_boost),
      .cal_k1        (code_k1),
      .cal_k2        (code_k2),
      .cal_vr        (code_vr),
      .drive_band    (drive_band),
      .drive_vr      (drive_vr),
      .drive_preset  (drive_preset),
      .drive_force_up(drive_force_up),
      .drive_engage  (drive_engage),
      .drive_osc_en  (drive_osc_en),
      .relock_rst_n  (relock_rst_n),
      .relock_req    (relock_req),
      .vr_from_dac   (vr_from_dac),
      .k1_preset     (k1_preset),
      .k2_preset     (k2_preset),
      .boost_preset  (boost_preset),
      .gear_step     (gear_step),
      .relock_preset (relock_preset),
      .relock_pfd_rst(relock_pfd_rst),
      .relock_engage (relock_engage),
      .relock_relock (relock_relock),
      .relock_gear   (relock_gear),
      .relock_retake (relock_retake),
      .relock_vr_sel (relock_vr_sel),
      .relock_k1     (relock_k1),
      .relock_k2     (relock_k2),
      .relock_boost  (relock_boost),
      .relock_ramp   (relock_ramp),
      .relock_locked (relock_locked),
      .relock_state  (relock_state),
      .bias_en       (bias_en),
      .nsel          (nsel),
      .band          (band),
      .icp           (icp),
      .boost         (boost),
      .ramp          (ramp),
      .k1            (k1),
      .k2            (k2),
      .vr_code       (vr_code),
      .preset        (preset),
      .pfd_rst       (pfd_rst),
      .engage        (engage),
      .relock        (relock),
      .gear          (gear),
      .retake        (retake),
      .vr_sel        (vr_sel),
      .force_up      (force_up),
      .osc_en        (osc_en),
      .locked        (locked),
      .cal_fail      (cal_fail),
      .state         (state)
  );

  // COUNTERS
  // fb stays under 1.7 edges a reference cycle at every preset the calibration counts, so a move
  // of 3 there comes from a paused reference. The top bands pass 2 in the band search at N = 16,
  // which only takes them out of the choice.
  faiplace_count #(.LIMIT(2)) fb_counter (
      .ref_clk  (ref_clk),
      .rst_n    (rst_n),
      .count_clk(fb),
      .clear    (search_clear || cal_fb_clear),
      .count    (fb_count)
  );

  // ref_delay spans 1.0 to 4.0 ns and the oscillator period is twice the delay, so at most 4 edges
  // fall in a reference cycle, and one more where the two samples straddle edges.
  faiplace_count #(.LIMIT(5)) osc_counter (
      .ref_clk  (ref_clk),
      .rst_n    (rst_n),
      .count_clk(osc),
      .clear    (cal_osc_clear),
      .count    (osc_count)
  );

  faiplace_band_search #(
      .SETTLE       (SETTLE),
      .SEARCH_WINDOW(SEARCH_WINDOW)
  ) band_search (
      .ref_clk    (ref_clk),
      .rst_n      (rst_n),
      .run        (search_run),
      .count      (fb_count),
      .count_clear(search_clear),
      .band       (search_band),
      .done       (search_done),
      .chosen     (search_chosen),
      .read_band  (search_read_band),
      .read_count (search_count)
  );

  faiplace_calibration #(
      .MID_CODE         (MID_CODE),
      .RING_STEP        (RING_STEP),
      .WINDOW           (WINDOW),
      .SETTLE           (SETTLE),
      .SEARCH_WINDOW    (SEARCH_WINDOW),
      .FORCE_CYCLES     (FORCE_CYCLES),
      .DELAY_STEP       (DELAY_STEP),
      .CODES_PER_COUNT_Q(CODES_PER_COUNT_Q),
      .SHIFT            (SHIFT),
      .K1_NUM           (K1_NUM),
      .K2_NUM           (K2_NUM),
      .BOOST_NUM        (BOOST_NUM),
      .ICP_NUM          (ICP_NUM)
  ) calibration (
      .ref_clk       (ref_clk),
      .rst_n         (rst_n),
      .run           (cal_run),
      .nsel          (nsel_active),
      .chosen        (search_chosen),
      .search_band   (search_read_band),
      .search_count  (search_count),
      .fb_count      (fb_count),
      .osc_count     (osc_count),
      .fb_clear      (cal_fb_clear),
      .osc_clear     (cal_osc_clear),
      .drive_band    (drive_band),
      .drive_vr      (drive_vr),
      .drive_preset  (drive_preset),
      .drive_force_up(drive_force_up),
      .drive_engage  (drive_engage),
      .drive_osc_en  (drive_osc_en),
      .done          (cal_ok),
      .failed        (cal_bad),
      .code_icp      (code_icp),
      .code_boost    (code_boost),
      .code_k1       (code_k1),
      .code_k2       (code_k2),
      .code_vr       (code_vr),
      .read_band     (result_band),
      .read_low      (result_low),
      .read_mid      (result_mid),
      .read_high     (result_high),
      .read_preset   (result_preset),
      .pump          (result_pump),
      .delay_low     (result_delay_low),
      .delay_high    (result_delay_high)
  );

  // RELOCK CONTROL
  // The outputs reach the pins one cycle after the relock control sets them, so the detector is
  // still held reset at the pins in the first relock cycle. That cycle's sample is forced wide,
  // which leaves the lock detect three real comparisons after its release, as without the extra
  // cycle.
  assign relock_wide = wide || relock_pfd_rst;

  faiplace_relock relock_control (
      .ref_clk     (ref_clk),
      .rst_n       (relock_rst_n),
      .relock_req  (relock_req),
      .vr_from_dac (vr_from_dac),
      .wide        (relock_wide),
      .k1_preset   (k1_preset),
      .k2_preset   (k2_preset),
      .boost_preset(boost_preset),
      .gear_step   (gear_step),
      .preset      (relock_preset),
      .pfd_rst     (relock_pfd_rst),
      .engage      (relock_engage),
      .relock      (relock_relock),
      .gear        (relock_gear),
      .retake      (relock_retake),
      .vr_sel      (relock_vr_sel),
      .k1          (relock_k1),
      .k2          (relock_k2),
      .boost       (relock_boost),
      .ramp        (relock_ramp),
      .locked      (relock_locked),
      .state       (relock_state)
  );

endmodule
