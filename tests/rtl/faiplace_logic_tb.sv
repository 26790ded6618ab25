// Self-checking testbench of the whole logic on a simple ring, filter and delay oscillator.
`timescale 1ps / 1fs

module faiplace_logic_tb;

  `include "rtl/faiplace_cal_constants.svh"

  localparam int PERIOD = 8000;  // 125 MHz reference

  localparam int IDLE = 0, BIAS = 1, SEARCH = 2, CALIBRATE = 3, RELOCK = 4, MONITOR = 5, LOST = 6, FAIL = 7;
  localparam logic [4:0] CTRL = 5'h00, STATUS = 5'h01, STATE = 5'h02, NSEL = 5'h03, BAND = 5'h04,
                         ICP = 5'h05, BOOST = 5'h06, K1 = 5'h07, K2 = 5'h08, VR = 5'h09, GEAR = 5'h0A,
                         CAL_BAND = 5'h0B, CAL_COUNT0 = 5'h0C, CAL_COUNT1 = 5'h0E, CAL_COUNT2 = 5'h10,
                         CAL_PRESET = 5'h12, CAL_PUMP = 5'h13, CAL_DELAY0 = 5'h15, CAL_DELAY1 = 5'h17,
                         SEARCH_SEL = 5'h19;
  localparam logic [7:0] ENABLE = 8'h01, SOFT_RESET = 8'h02, START_CAL = 8'h04, RELOCK_REQUEST = 8'h08;

  // PLANT
  // Ring at RING_BASE_HZ + band BAND_STEP_HZ + ring_gain (V - 0.5), the filter held at the DAC by
  // preset and raised FORCE_V_PER_CODE icp in each forced cycle, and the delay oscillator's period
  // growing with k1 times the summer input.
  localparam real RING_BASE_HZ = 1.3e9;
  localparam real BAND_STEP_HZ = 0.25e9;
  localparam real FORCE_V_PER_CODE = 0.005;
  localparam real OSC_PERIOD_PS = 3700.0;
  localparam real OSC_PS_PER_V = 2500.0;  // at k1 = 14

  real ring_gain = 0.5e9;  // Hz/V
  real force_v_per_code = FORCE_V_PER_CODE;
  real osc_ps_per_v = OSC_PS_PER_V;
  real vctrl = 1.25;
  real v_r = 1.25;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       fb = 1'b0;
  logic       osc = 1'b0;
  logic       wide = 1'b0;
  logic [4:0] reg_addr = 5'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_write = 1'b0;

  logic [7:0] reg_rdata;
  logic       bias_en, preset, pfd_rst, engage, relock, gear, retake, vr_sel, force_up, osc_en;
  logic       locked, cal_fail;
  logic [2:0] nsel, ramp;
  logic [3:0] band, state;
  logic [6:0] icp, vr_code;
  logic [5:0] boost, k1, k2;

  int passed = 0;
  int failed = 0;

  faiplace_logic dut (.*);

  // The reference stops low while ref_run is low, and fb and osc run on.
  logic ref_run = 1'b1;
  always #(PERIOD / 2) if (ref_run) ref_clk = !ref_clk;

  function automatic real dac(input int code);
    return 0.5 + code * 1.5 / 127.0;
  endfunction

  function automatic real ring_hz(input int band_code, input real volts);
    return RING_BASE_HZ + band_code * BAND_STEP_HZ + ring_gain * (volts - 0.5);
  endfunction

  function automatic real fb_hz(input int band_code, input real volts, input int nsel_code);
    return ring_hz(band_code, volts) / (2 * (nsel_code + 8));
  endfunction

  function automatic real osc_period_ps(input real summer_v, input int k1_code);
    return OSC_PERIOD_PS + osc_ps_per_v * summer_v * k1_code / 14.0;
  endfunction

  always @(posedge ref_clk) begin
    #1;
    if (preset) vctrl = dac(vr_code);
    else if (force_up) vctrl = vctrl + force_v_per_code * icp;
    if (!engage || retake) v_r = vr_sel ? dac(vr_code) : vctrl;
  end

  always begin
    if (bias_en) #(0.5e12 / fb_hz(band, vctrl, nsel)) fb = !fb;
    else #(PERIOD) fb = 1'b0;
  end

  always begin
    if (bias_en && osc_en) #(0.5 * osc_period_ps(vctrl - v_r, $signed(k1))) osc = !osc;
    else #(PERIOD) osc = 1'b0;
  end

  // CHECKS
  task automatic check(input string name, input longint got, input longint want);
    if (got == want) passed++;
    else begin
      failed++;
      $display("FAIL %s at %0t ps: got %0d, expected %0d", name, $time, got, want);
    end
  endtask

  task automatic check_true(input string name, input bit condition, input string detail = "");
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %s at %0t ps %s", name, $time, detail);
    end
  endtask

  // BUS
  // Inputs change 1 ns after a rising edge and are taken at the next one.
  task automatic tick(input int cycles = 1);
    repeat (cycles) @(posedge ref_clk);
    #1000;
  endtask

  task automatic write(input logic [4:0] address, input logic [7:0] value);
    reg_addr = address;
    reg_wdata = value;
    reg_write = 1'b1;
    tick();
    reg_write = 1'b0;
  endtask

  task automatic read(input logic [4:0] address, output logic [7:0] value);
    reg_addr = address;
    tick();
    value = reg_rdata;
  endtask

  task automatic read16(input logic [4:0] address, output int value, input bit signed_value = 0);
    logic [7:0] low, high;
    read(address, low);
    read(address + 5'd1, high);
    value = signed_value ? int'($signed({high, low})) : int'({high, low});
  endtask

  function automatic bit status_bit(input logic [7:0] value, input int position);
    return value[position];
  endfunction

  task automatic wait_state(input int want, input int limit, input string name);
    int cycles;
    cycles = 0;
    while (state != 4'(want) && cycles < limit) begin
      tick();
      cycles++;
    end
    check({name, " reached"}, state, want);
  endtask

  // STATE LOG
  int state_entry[8];
  int cycle_count = 0;
  logic [3:0] state_last = 4'd0;

  always @(posedge ref_clk) begin
    #1;
    cycle_count++;
    if (state != state_last) state_entry[state] = cycle_count;
    state_last = state;
  end

  // CALIBRATION REFERENCE
  // The calibration's integer arithmetic, written apart from the RTL, from the counts the bus reads.
  function automatic longint round_half_up(input longint numerator, input longint denominator);
    return (2 * numerator + denominator) / (2 * denominator);
  endfunction

  int search_band_model;
  int counts[3];
  int preset_code, pump_count, delay_counts[2];
  int reachable_model[16];  // 1 or 0, or 2 where one count either way decides

  task automatic expected_search(input int nsel_code);
    real best, distance, count;
    longint estimate_low, estimate_high;
    bit reach_low, reach_high;
    best = 1.0e9;
    for (int b = 0; b < 16; b++) begin
      count = fb_hz(b, dac(MID_CODE), nsel_code) * SEARCH_WINDOW * PERIOD * 1e-12;
      distance = count > SEARCH_WINDOW ? count - SEARCH_WINDOW : SEARCH_WINDOW - count;
      if (distance < best) begin
        best = distance;
        search_band_model = b;
      end
      estimate_low = MID_CODE + (((SEARCH_WINDOW - longint'($floor(count))) * 4 * (nsel_code + 8)
                                  * CODES_PER_COUNT_Q) >>> 13);
      estimate_high = MID_CODE + (((SEARCH_WINDOW - longint'($ceil(count))) * 4 * (nsel_code + 8)
                                   * CODES_PER_COUNT_Q) >>> 13);
      reach_low = estimate_low >= -RING_STEP && estimate_low <= 127 + RING_STEP;
      reach_high = estimate_high >= -RING_STEP && estimate_high <= 127 + RING_STEP;
      reachable_model[b] = reach_low == reach_high ? int'(reach_low) : 2;
    end
  endtask

  // Icarus does not write a task's output argument back to an array word, so each count goes
  // through a variable of its own.
  task automatic read_counts();
    int low, mid, high;
    read16(CAL_COUNT0, low);
    read16(CAL_COUNT1, mid);
    read16(CAL_COUNT2, high);
    counts[0] = low;
    counts[1] = mid;
    counts[2] = high;
  endtask

  task automatic check_calibration(input string name, input int nsel_code);
    logic [7:0] value, chosen;
    int delay_low, delay_high;
    int ring_difference, vr_want, k1_want, k2_want, boost_want, icp_want;
    longint lock_numerator, d, product;
    real want_count, volts;

    expected_search(nsel_code);
    read(SEARCH_SEL, chosen);
    check({name, " search band"}, chosen, search_band_model);

    // every band: reachable ones calibrated, with counts as the plant gives them
    for (int b = 0; b < 16; b++) begin
      write(CAL_BAND, 8'(b));
      read(CAL_PRESET, value);
      if (reachable_model[b] != 2)
        check($sformatf("%s band %0d calibrated", name, b), value[7], reachable_model[b]);
      read_counts();
      if (value[7]) begin
        for (int i = 0; i < 3; i++) begin
          volts = dac(value[6:0] + (i - 1) * RING_STEP);
          want_count = fb_hz(b, volts, nsel_code) * WINDOW * PERIOD * 1e-12;
          check_true($sformatf("%s band %0d count %0d", name, b, i),
                     counts[i] > want_count - 1.0 && counts[i] < want_count + 1.0,
                     $sformatf("count %0d, plant %.2f", counts[i], want_count));
        end
      end else begin
        check($sformatf("%s band %0d counts zero", name, b), counts[0] + counts[1] + counts[2], 0);
      end
    end

    // the chosen band's figures and the codes from them
    write(CAL_BAND, chosen);
    read(CAL_PRESET, value);
    preset_code = value[6:0];
    read_counts();
    read16(CAL_PUMP, pump_count, 1);
    read16(CAL_DELAY0, delay_low);
    read16(CAL_DELAY1, delay_high);
    delay_counts[0] = delay_low;
    delay_counts[1] = delay_high;
    $display("calibration %s n = %0d ring = %0d %0d %0d preset = %0d pump = %0d delay = %0d %0d",
             name, 2 * (nsel_code + 8), counts[0], counts[1], counts[2], preset_code, pump_count,
             delay_counts[0], delay_counts[1]);

    volts = dac(preset_code - RING_STEP) + 3 * FORCE_V_PER_CODE * ICP_CAL;
    want_count = fb_hz(chosen, volts, nsel_code) * WINDOW * PERIOD * 1e-12 - counts[0];
    check_true({name, " pump count"}, pump_count > want_count - 1.0 && pump_count < want_count + 1.0,
               $sformatf("count %0d, plant %.2f", pump_count, want_count));
    for (int i = 0; i < 2; i++) begin
      want_count = WINDOW * PERIOD / osc_period_ps((2 * i - 1) * DELAY_STEP * 1.5 / 127.0, K1_CAL);
      check_true($sformatf("%s delay count %0d", name, i),
                 delay_counts[i] > want_count - 1.0 && delay_counts[i] < want_count + 1.0,
                 $sformatf("count %0d, plant %.2f", delay_counts[i], want_count));
    end

    ring_difference = counts[2] - counts[0];
    lock_numerator = longint'(WINDOW - counts[1]) * 2 * RING_STEP;
    vr_want = preset_code + int'(lock_numerator < 0 ? -round_half_up(-lock_numerator, ring_difference)
                                                    : round_half_up(lock_numerator, ring_difference));
    d = round_half_up(longint'(delay_counts[0]) * delay_counts[1], delay_counts[0] - delay_counts[1]);
    product = ring_difference * d;
    k1_want = int'(round_half_up(K1_NUM * product, 64'd1 << SHIFT));
    k2_want = int'(round_half_up(K2_NUM * product, 64'd1 << SHIFT));
    boost_want = int'(round_half_up(BOOST_NUM, pump_count));
    icp_want = int'(round_half_up(ICP_NUM, pump_count));
    $display("codes %s icp = %0d boost = %0d k1 = %0d k2 = %0d vr = %0d", name, icp_want, boost_want,
             k1_want, k2_want, vr_want);

    read(ICP, value);   check({name, " ICP"}, value, icp_want);
    read(BOOST, value); check({name, " BOOST"}, value, boost_want);
    read(K1, value);    check({name, " K1"}, $signed(value), k1_want);
    read(K2, value);    check({name, " K2"}, $signed(value), k2_want);
    read(VR, value);    check({name, " VR"}, value, vr_want);
    read(GEAR, value);  check({name, " GEAR"}, value, GEAR_REF);
    read(BAND, value);  check({name, " BAND"}, value, chosen);
    check({name, " icp pin"}, icp, icp_want);
    check({name, " band pin"}, band, chosen);
    check({name, " vr_code pin"}, vr_code, vr_want);
  endtask

  // PIN RECORD
  // Pins of every cycle of a relock, from the edge where engage rises, and the run of preset
  // cycles (preset and pfd_rst high, engage low, V_R on the DAC) that ends there.
  logic [2:0] engaged_nsel;
  logic [3:0] engaged_band;
  logic [6:0] engaged_icp, engaged_vr;
  logic [5:0] engaged_k1, engaged_boost;
  logic       engaged_vr_sel;
  int         engage_cycle, codes_cycle;
  int         preset_run = 0, engaged_preset_run;
  int         retake_pulses = 0;
  logic [2:0] nsel_last;
  logic [3:0] band_last;
  logic [6:0] icp_last, vr_last;
  logic       engage_last = 1'b0;

  // The record runs after the state log, so that both read the same cycle_count.
  always @(posedge ref_clk) begin
    #2;
    if (engage && !engage_last && state >= 4'(RELOCK)) begin
      engaged_nsel       = nsel;
      engaged_band       = band;
      engaged_icp        = icp;
      engaged_vr         = vr_code;
      engaged_k1         = k1;
      engaged_boost      = boost;
      engaged_vr_sel     = vr_sel;
      engage_cycle       = cycle_count;
      engaged_preset_run = preset_run;
    end
    if (preset && pfd_rst && !engage && vr_sel && state == 4'(RELOCK)) preset_run++;
    else preset_run = 0;
    if (nsel != nsel_last || band != band_last || icp != icp_last || vr_code != vr_last)
      codes_cycle = cycle_count;
    if (retake) retake_pulses++;
    engage_last = engage;
    nsel_last = nsel;
    band_last = band;
    icp_last = icp;
    vr_last = vr_code;
  end

  // RELOCK TIMEOUT
  task automatic wait_release(input int limit, input string name);
    int cycles;
    cycles = 0;
    while (engage && cycles < limit) begin
      tick();
      cycles++;
    end
    check({name, " feedback released"}, engage, 0);
  endtask

  // PAUSED REFERENCE
  // The reference stops for some cycles inside one count window of the calibration under way. The
  // count saturates, and the calibration fails at the end of that window with the codes as they
  // were. The window is found from the calibration's own step, and chosen_band picks the band of
  // the search rather than the first one counted.
  localparam logic [4:0] MEASURE_COUNT = 5'd3, CENTRE_STEP = 5'd4, RING_MID_STEP = 5'd6,
                         DELAY_LOW_STEP = 5'd17, DELAY_HIGH_STEP = 5'd18;

  task automatic paused_calibration(input string name, input logic [4:0] window, input bit chosen_band,
                                    input int cycles, input bit command);
    logic [7:0] codes_before[8];
    logic [7:0] code;
    logic [13:0] count;
    int waited;

    if (command) begin
      write(CTRL, ENABLE | START_CAL);
      wait_state(SEARCH, 4, {name, " search"});
    end
    for (int i = 0; i < 8; i++) begin
      read(NSEL + 5'(i), code);
      codes_before[i] = code;
    end

    waited = 0;
    while (!(dut.calibration.step == MEASURE_COUNT && dut.calibration.resume == window &&
             dut.calibration.timer == 500 && (!chosen_band || dut.calibration.band == dut.search_chosen))
           && waited < 40000) begin
      tick();
      waited++;
    end
    check_true({name, " window reached"}, waited < 40000);
    @(negedge ref_clk);
    #1000 ref_run = 1'b0;
    #(cycles * PERIOD) ref_run = 1'b1;
    tick(6);
    count = window == DELAY_LOW_STEP || window == DELAY_HIGH_STEP ? dut.osc_count : dut.fb_count;
    check({name, " count saturated"}, count, 14'h3FFF);

    wait_state(FAIL, WINDOW, {name, " fail at the end of the window"});
    tick();
    check({name, " cal_fail pin"}, cal_fail, 1);
    read(STATUS, code);
    check({name, " STATUS"}, code & 8'h07, 8'h04);
    for (int i = 0; i < 8; i++) begin
      read(NSEL + 5'(i), code);
      check($sformatf("%s register %0h unchanged", name, NSEL + 5'(i)), code, codes_before[i]);
    end
    check({name, " nsel pins"}, nsel, codes_before[0]);
    check({name, " band pins"}, band, codes_before[1]);
    check({name, " icp pins"}, icp, codes_before[2]);
    check({name, " vr_code pins"}, vr_code, codes_before[6]);
  endtask

  // WATCHDOG
  initial begin
    repeat (600000) @(posedge ref_clk);
    failed++;
    $display("FAIL watchdog: the scenarios did not finish in 600000 reference cycles");
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  // SCENARIOS
  logic [7:0] value, previous;
  int from_cycle, request_cycle;
  int cycles_waited = 0;
  int fail_delay_low, fail_delay_high;

  initial begin
    #100 rst_n = 1'b0;
    tick(2);
    rst_n = 1'b1;
    tick();

    // reset values
    read(CTRL, value);   check("CTRL reset", value, 0);
    read(STATUS, value); check("STATUS reset", value, 0);
    read(STATE, value);  check("STATE reset", value, 0);
    read(NSEL, value);   check("NSEL reset", value, 2);
    read(BAND, value);   check("BAND reset", value, 8);
    read(ICP, value);    check("ICP reset", value, ICP_REF);
    read(BOOST, value);  check("BOOST reset", value, BOOST_REF);
    read(K1, value);     check("K1 reset", $signed(value), K1_REF);
    read(K2, value);     check("K2 reset", $signed(value), K2_REF);
    read(VR, value);     check("VR reset", value, 64);
    read(GEAR, value);   check("GEAR reset", value, GEAR_REF);
    check("idle preset", preset, 1);
    check("idle pfd_rst", pfd_rst, 1);
    check("idle bias_en", bias_en, 0);
    check("idle vr_code", vr_code, 64);

    // RANGE REFUSALS
    begin
      logic [4:0] address[13];
      logic [7:0] refused[13];
      logic [7:0] edge_value[13];
      address    = '{NSEL, BAND, ICP, BOOST, K1, K1, K2, K2, VR, GEAR, CAL_BAND, NSEL, ICP};
      refused    = '{8'd5, 8'd16, 8'd128, 8'd64, 8'd32, 8'hDF, 8'd32, 8'hDF, 8'd128, 8'd8, 8'd16,
                     8'd255, 8'd255};
      edge_value = '{8'd4, 8'd15, 8'd127, 8'd63, 8'd31, 8'hE0, 8'd31, 8'hE0, 8'd127, 8'd7, 8'd15,
                     8'd4, 8'd127};
      for (int i = 0; i < 13; i++) begin
        read(address[i], previous);
        write(address[i], refused[i]);
        read(address[i], value);
        check($sformatf("refused %0h at %0h unchanged", refused[i], address[i]), value, previous);
        read(STATUS, value);
        check($sformatf("refused %0h at %0h flagged", refused[i], address[i]), value[5], 1);
        write(STATUS, 8'h20);
        read(STATUS, value);
        check("write_error cleared", value[5], 0);
        write(address[i], edge_value[i]);
        read(address[i], value);
        check($sformatf("edge %0h at %0h taken", edge_value[i], address[i]), value, edge_value[i]);
        read(STATUS, value);
        check($sformatf("edge %0h at %0h not flagged", edge_value[i], address[i]), value[5], 0);
      end
      for (int a = 2; a < 32; a++) begin
        if (a >= 3 && a <= 11) continue;
        write(5'(a), 8'h01);
        read(STATUS, value);
        check($sformatf("write to read-only %0h flagged", a), value[5], 1);
        write(STATUS, 8'h20);
      end
      read(STATE, value);
      check("state unchanged by refused writes", value, 0);
    end

    // target N = 20 and the reset codes back
    write(NSEL, 8'd2);
    write(BAND, 8'd8);
    write(ICP, 8'(ICP_REF));
    write(BOOST, 8'(BOOST_REF));
    write(K1, 8'(K1_REF));
    write(K2, 8'(K2_REF));
    write(VR, 8'd64);
    write(GEAR, 8'(GEAR_REF));
    write(CAL_BAND, 8'd0);
    read(STATUS, value);
    check("no flag after good writes", value, 0);
    check("shadows leave the pins alone", nsel, 0);

    // COLD START
    from_cycle = cycle_count;
    write(CTRL, ENABLE);
    wait_state(BIAS, 4, "bias");
    check("bias_en in bias", bias_en, 1);
    check("nsel committed by enable", nsel, 2);
    wait_state(SEARCH, 80, "search");
    check("bias length", state_entry[SEARCH] - state_entry[BIAS], 64);
    check("search preset", preset, 1);
    check("search vr_code", vr_code, MID_CODE);
    wait_state(CALIBRATE, 16 * (SETTLE + SEARCH_WINDOW + 2), "calibrate");
    check("search length", state_entry[CALIBRATE] - state_entry[SEARCH], 16 * (SETTLE + SEARCH_WINDOW + 1) + 2);
    wait_state(RELOCK, 100000, "relock after calibration");
    check("cal_fail low", cal_fail, 0);
    check("relock preset", preset, 1);
    check("relock pump warm in the preset", relock, 1);
    wait_state(MONITOR, 100, "monitor");
    check("locked", locked, 1);
    check("first relock from the DAC", engaged_vr_sel, 1);
    check("preset cycles", engage_cycle - state_entry[RELOCK], 24);
    check("first relock preset run", engaged_preset_run, 24);
    read(STATUS, value);
    check("STATUS locked and cal_done", value, 8'h03);
    read(STATE, value);
    check("STATE register", value, {1'b0, 3'd5, 4'd5});
    $display("cold start locked after %0d cycles", cycle_count - from_cycle);
    check_calibration("n20", 2);

    // RATE CHANGE THROUGH THE PRESET
    // The codes reach the pins in one cycle at the start of the preset, and the filter sits at the
    // new VR with V_R on the DAC for 24 cycles before engage.
    write(NSEL, 8'd3);
    write(BAND, 8'd5);
    write(ICP, 8'd30);
    write(BOOST, 8'd40);
    write(K1, 8'hFB);   // -5
    write(VR, 8'd80);
    tick(3);
    check("pins keep the active NSEL", nsel, 2);
    check("pins keep the active ICP", icp != 30, 1);
    write(CTRL, ENABLE | RELOCK_REQUEST);
    request_cycle = cycle_count;
    tick(4);
    check("rate change preset", preset, 1);
    check("rate change preset pfd_rst", pfd_rst, 1);
    check("rate change preset engage", engage, 0);
    check("rate change preset vr_sel", vr_sel, 1);
    check("rate change preset relock pump warm", relock, 1);
    check("rate change preset at the new VR", vr_code, 80);
    check("rate change preset boost", boost, 40);
    check("rate change state", state, RELOCK);
    check("codes at the start of the preset", codes_cycle - request_cycle, 2);

    // HELD BANK
    write(ICP, 8'd33);
    read(STATUS, value);
    check("write during the preset flagged", value[4], 1);
    read(ICP, value);
    check("shadow unchanged during the preset", value, 30);
    wait_state(MONITOR, 100, "monitor after request");
    check("rate change preset run", engaged_preset_run, 24);
    check("rate change engage after the preset", engage_cycle - request_cycle, 24 + 2);
    check("codes held through the preset", engage_cycle - codes_cycle, 24);
    check("committed nsel", engaged_nsel, 3);
    check("committed band", engaged_band, 5);
    check("committed icp", engaged_icp, 30);
    check("committed vr", engaged_vr, 80);
    check("committed k1", $signed(engaged_k1), -5);
    check("committed boost", engaged_boost, 40);
    check("new N relocks from the DAC", engaged_vr_sel, 1);
    tick();
    read(ICP, value);
    check("held write lands at monitor", value, 33);
    check("held write not committed", icp, 30);
    write(STATUS, 8'h10);
    read(STATUS, value);
    check("write_held cleared", value[4], 0);

    // A write during the relock itself, then a later one that wins
    write(VR, 8'd82);
    write(CTRL, ENABLE | RELOCK_REQUEST);
    wait_state(RELOCK, 4, "relock on a new VR");
    wait_state(MONITOR, 100, "monitor after a new VR");
    check("new VR relocks through the preset", engaged_preset_run, 24);
    check("new VR committed", engaged_vr, 82);
    write(VR, 8'd80);
    write(CTRL, ENABLE | RELOCK_REQUEST);
    tick(24 + 4);
    check("relock from the DAC engaged", engage, 1);
    write(ICP, 8'd33);
    read(STATUS, value);
    check("write during relock flagged", value[4], 1);
    write(ICP, 8'd34);
    wait_state(MONITOR, 100, "monitor after the VR back");
    tick();
    read(ICP, value);
    check("held write lands at monitor, latest wins", value, 34);
    check("second held write not committed", icp, 33);
    write(STATUS, 8'h10);

    // PHASE STEP
    write(CTRL, ENABLE | RELOCK_REQUEST);
    request_cycle = cycle_count;
    wait_state(RELOCK, 4, "phase step relock");
    tick(2);
    check("phase step straight to RELOCK", engage_cycle - request_cycle, 2);
    check("phase step has no preset", engaged_preset_run, 0);
    check("phase step holds V_C1", engaged_vr_sel, 0);
    check("phase step commits the held ICP", engaged_icp, 34);
    wait_state(MONITOR, 100, "monitor after phase step");

    // LOSS OF LOCK
    wide = 1'b1;
    tick(3);
    wide = 1'b0;
    wait_state(LOST, 4, "lost");
    request_cycle = cycle_count;
    wait_state(RELOCK, 4, "relock after loss");
    tick(3);
    check("relock after loss preset", preset, 1);
    check("relock after loss preset vr_sel", vr_sel, 1);
    check("relock after loss preset engage", engage, 0);
    write(ICP, 8'd36);
    read(STATUS, value);
    check("loss_of_lock sticky", value[3], 1);
    check("write during the preset after loss held", value[4], 1);
    wait_state(MONITOR, 100, "monitor after loss");
    check("relock after loss from the DAC", engaged_vr_sel, 1);
    check("relock after loss preset run", engaged_preset_run, 24);
    check("relock after loss engages after the preset", engage_cycle - request_cycle, 24 + 1);
    check("relock after loss at the active VR", engaged_vr, 80);
    tick();
    read(ICP, value);
    check("write held after loss lands at monitor", value, 36);
    check("relock after loss commits nothing", icp, 34);
    write(STATUS, 8'h18);
    read(STATUS, value);
    check("loss_of_lock cleared", value[3], 0);

    // RELOCK TIMEOUT
    // Wide stays high from a phase step on. After 64 hunting cycles the relock control releases
    // the feedback, and the loop is left to the narrow loop, with writes no longer held.
    wide = 1'b1;
    write(CTRL, ENABLE | RELOCK_REQUEST);
    tick(2);
    check("timeout hunt engaged", engage, 1);
    wait_release(80, "timeout");
    check("timeout after 64 hunting cycles", cycle_count - engage_cycle, 64);
    check("timeout relock pump off", relock, 0);
    check("timeout gear open", gear, 0);
    check("timeout codes zero", {k1, k2, boost, ramp}, 0);
    check("timeout pfd_rst low", pfd_rst, 0);
    check("timeout preset low", preset, 0);
    check("timeout vr_sel low", vr_sel, 0);
    check("timeout no lock", locked, 0);
    check("timeout state pins", state, RELOCK);
    read(STATE, value);
    check("timeout STATE register", value, {1'b0, 3'd7, 4'd4});
    read(STATUS, value);
    check("timeout STATUS", value, 8'h42);
    write(ICP, 8'd37);
    read(STATUS, value);
    check("write after timeout not held", value[4], 0);
    read(ICP, value);
    check("write after timeout in the shadow", value, 37);
    check("write after timeout not committed", icp, 36);
    write(STATUS, 8'h40);
    read(STATUS, value);
    check("relock_timeout cleared", value[6], 0);

    // Four quiet cycles lock the narrow loop, with no retake and no ramp.
    retake_pulses = 0;
    wide = 1'b0;
    from_cycle = cycle_count;
    wait_state(MONITOR, 20, "lock without the feedback");
    check("lock six edges after wide falls", state_entry[MONITOR] - from_cycle, 6);
    check("lock without a retake", retake_pulses, 0);
    check("locked after timeout", locked, 1);
    read(STATUS, value);
    check("STATUS locked after timeout", value, 8'h03);

    // A request in NARROW relocks through the preset from the DAC, as after a loss of lock, and
    // commits the shadows.
    wide = 1'b1;
    write(CTRL, ENABLE | RELOCK_REQUEST);
    tick(2);
    wait_release(80, "second timeout");
    write(ICP, 8'd38);
    wide = 1'b0;
    write(CTRL, ENABLE | RELOCK_REQUEST);
    request_cycle = cycle_count;
    wait_state(MONITOR, 100, "monitor after a request in narrow");
    check("request in narrow goes through the preset", engaged_preset_run, 24);
    check("request in narrow from the DAC", engaged_vr_sel, 1);
    check("request in narrow engages after the preset", engage_cycle - request_cycle, 24 + 2);
    check("request in narrow commits the shadows", engaged_icp, 38);
    read(STATUS, value);
    check("relock_timeout set again", value, 8'h43);
    write(STATUS, 8'h40);

    // START CALIBRATION DURING A RELOCK
    // The command is taken while the relock hunts, and it commits the write held meanwhile.
    wide = 1'b1;
    write(CTRL, ENABLE | RELOCK_REQUEST);
    tick(10);
    read(STATE, value);
    check("hunting before start calibration", value, {1'b0, 3'd1, 4'd4});
    write(ICP, 8'd39);
    write(CTRL, ENABLE | START_CAL);
    wait_state(SEARCH, 4, "start calibration while hunting");
    wide = 1'b0;
    check("hunt abandoned", engage, 0);
    check("held write committed by start calibration", icp, 39);
    write(STATUS, 8'h10);

    // A second command restarts the band search, and one in CALIBRATE goes back to SEARCH.
    tick(100);
    write(CTRL, ENABLE | START_CAL);
    from_cycle = cycle_count;
    wait_state(CALIBRATE, 16 * (SETTLE + SEARCH_WINDOW + 2), "calibrate after a restarted search");
    check("restarted search length", state_entry[CALIBRATE] - from_cycle, 16 * (SETTLE + SEARCH_WINDOW + 1) + 2 + 3);
    tick(100);
    write(CTRL, ENABLE | START_CAL);
    wait_state(SEARCH, 4, "start calibration in calibrate");

    // PAUSED REFERENCE
    paused_calibration("fb centre count, 3 cycles", CENTRE_STEP, 0, 3, 0);
    paused_calibration("fb count of the chosen band, 8 cycles", RING_MID_STEP, 1, 8, 1);
    paused_calibration("osc count, 3 cycles", DELAY_LOW_STEP, 0, 3, 1);
    paused_calibration("osc count, 8 cycles", DELAY_HIGH_STEP, 0, 8, 1);

    // FAILED CALIBRATIONS
    // A ring that does not move with its control voltage fails at the ring gain, a pump that does
    // not move it at the loop gain, a delay that shrinks with the summer input at the delay gain,
    // and a delay gain too small for the codes at K1.
    write(ICP, 8'd35);
    for (int fault = 0; fault < 4; fault++) begin
      ring_gain = fault == 0 ? 0.0 : 0.5e9;
      force_v_per_code = fault == 1 ? 0.0 : FORCE_V_PER_CODE;
      osc_ps_per_v = fault == 2 ? -OSC_PS_PER_V : fault == 3 ? 0.15 * OSC_PS_PER_V : OSC_PS_PER_V;
      write(CTRL, ENABLE | START_CAL);
      wait_state(SEARCH, 4, $sformatf("search for fault %0d", fault));
      read(STATUS, value);
      check("cal_done cleared by a new calibration", value[1], 0);
      wait_state(FAIL, 100000, $sformatf("fail on fault %0d", fault));
      tick();
      check("cal_fail pin", cal_fail, 1);
      check("fail preset", preset, 1);
      check("fail pfd_rst", pfd_rst, 1);
      check("fail locked", locked, 0);
      check("fail keeps the active nsel", nsel, 3);
      check("fail keeps the active icp", icp, 35);
      check("fail keeps the active vr", vr_code, 80);
      read(STATUS, value);
      check("STATUS cal_fail", value, 8'h04);
      read(ICP, value);
      check("fail leaves the shadows", value, 35);
      read16(CAL_PUMP, pump_count, 1);
      read16(CAL_DELAY0, fail_delay_low);
      read16(CAL_DELAY1, fail_delay_high);
      case (fault)
        0: check("no pump count after a ring failure", pump_count, 0);
        1: check_true("pump count left for the firmware", pump_count >= -1 && pump_count <= 1);
        2: check_true("delay counts left for the firmware", fail_delay_low < fail_delay_high);
        default: check_true("delay counts left for the firmware", fail_delay_low > fail_delay_high);
      endcase
    end

    // RECALIBRATION FROM FAIL, AT N = 22
    ring_gain = 0.5e9;
    force_v_per_code = FORCE_V_PER_CODE;
    osc_ps_per_v = OSC_PS_PER_V;
    write(NSEL, 8'd3);
    write(CTRL, ENABLE | START_CAL);
    wait_state(SEARCH, 4, "search from fail");
    check("cal_fail drops", cal_fail, 0);
    wait_state(MONITOR, 100000, "monitor after recalibration");
    check_calibration("n22", 3);

    // START CALIBRATION IN NARROW
    wide = 1'b1;
    write(CTRL, ENABLE | RELOCK_REQUEST);
    tick(2);
    wait_release(80, "timeout before start calibration");
    write(CTRL, ENABLE | START_CAL);
    wait_state(SEARCH, 4, "start calibration in narrow");
    wide = 1'b0;
    wait_state(MONITOR, 100000, "monitor after start calibration in narrow");
    read(STATUS, value);
    check("STATUS after start calibration in narrow", value, 8'h43);
    write(STATUS, 8'h40);

    // START CALIBRATION IN THE HANDOVER
    write(CTRL, ENABLE | RELOCK_REQUEST);
    while (dut.relock_state != 3'd4 && cycles_waited < 40) begin
      tick();
      cycles_waited++;
    end
    write(ICP, 8'd40);
    write(CTRL, ENABLE | START_CAL);
    check("start calibration taken in the ramp", dut.relock_state, 4);
    wait_state(SEARCH, 4, "start calibration in the ramp");
    check("held write committed in the ramp", icp, 40);

    // SOFT RESET AND ENABLE
    // A command acts at the edge after its write, and the pins follow one cycle later.
    write(CTRL, ENABLE | SOFT_RESET);
    tick();
    check("soft reset at once", dut.state_now, IDLE);
    tick();
    check("soft reset to idle", state, IDLE);
    check("soft reset keeps the registers", nsel, 0);
    read(NSEL, value);
    check("soft reset keeps NSEL", value, 3);
    tick(10);
    check("idle until enable rises", state, IDLE);
    write(CTRL, 8'h00);
    write(CTRL, ENABLE);
    wait_state(BIAS, 4, "bias after enable");

    // Start calibration in BIAS commits at once and keeps the bias wait.
    write(NSEL, 8'd4);
    write(CTRL, ENABLE | START_CAL);
    tick(2);
    check("start calibration in bias commits", nsel, 4);
    check("start calibration in bias stays", state, BIAS);
    wait_state(SEARCH, 80, "search after bias");
    check("bias length with start calibration", state_entry[SEARCH] - state_entry[BIAS], 64);
    write(CTRL, 8'h00);
    tick(2);
    check("enable low to idle", state, IDLE);
    check("idle bias off", bias_en, 0);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
