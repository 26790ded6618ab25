// Self-checking testbench of the relock sequencer.
`timescale 1ps / 1ps

module faiplace_relock_tb #(
    parameter int SETTLE_CYCLES = 2
);

  localparam int PERIOD = 8000;  // 125 MHz reference

  localparam logic [2:0] PRESET  = 3'd0;
  localparam logic [2:0] RELOCK  = 3'd1;
  localparam logic [2:0] RETAKE  = 3'd2;
  localparam logic [2:0] SETTLE  = 3'd3;
  localparam logic [2:0] RAMP    = 3'd4;
  localparam logic [2:0] MONITOR = 3'd5;
  localparam logic [2:0] LOST    = 3'd6;
  localparam logic [2:0] NARROW  = 3'd7;

  localparam int HUNT_CYCLES = 64;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       relock_req = 1'b0;
  logic       vr_from_dac = 1'b1;
  logic       wide = 1'b0;
  logic [5:0] k1_preset = 6'd0;
  logic [5:0] k2_preset = 6'd0;
  logic [5:0] boost_preset = 6'd0;
  logic [2:0] gear_step = 3'd0;

  logic       preset, pfd_rst, engage, relock, gear, retake, vr_sel, locked;
  logic [2:0] last_state = 3'd0;  // state at the last checked cycle
  logic [5:0] k1, k2, boost;
  logic [2:0] ramp;
  logic [2:0] state;

  int passed = 0;
  int failed = 0;

  faiplace_relock #(.SETTLE_CYCLES(SETTLE_CYCLES)) dut (.*);

  always #(PERIOD / 2) ref_clk = !ref_clk;

  // CHECKS
  task automatic check(input string name, input logic [31:0] got, input logic [31:0] want);
    if (got === want) passed++;
    else begin
      failed++;
      $display("FAIL %s at %0t ps: got %0h, expected %0h", name, $time, got, want);
    end
  endtask

  task automatic check_known(input string name);
    logic [31:0] outputs;
    outputs = {preset, pfd_rst, engage, relock, gear, retake, vr_sel, k1, k2, boost, ramp, locked, state};
    if (!$isunknown(outputs)) passed++;
    else begin
      failed++;
      $display("FAIL %s at %0t ps: unknown output %b", name, $time, outputs);
    end
  endtask

  // Compare every output at once, so one line counts one cycle.
  task automatic expect_outputs(input string name, input logic [2:0] want_state,
                                input logic want_gear, input logic want_retake,
                                input logic want_vr_sel, input logic [5:0] want_k1,
                                input logic [5:0] want_k2, input logic [5:0] want_boost,
                                input logic [2:0] want_ramp = 3'd0, input logic want_last_step = 1'b0);
    logic active;
    logic want_pfd_rst;
    logic [34:0] got, want;
    active = want_state == RELOCK || want_state == RETAKE || want_state == SETTLE ||
             want_state == RAMP;
    // pfd_rst follows the state on the falling edge, so here it still shows the last cycle's
    want_pfd_rst = want_state == PRESET || last_state == PRESET;
    got  = {preset, pfd_rst, engage, relock, gear, retake, vr_sel, locked, state, k1, k2, boost, ramp};
    want = {want_state == PRESET, want_pfd_rst, active, (active && !want_last_step) || want_state == PRESET,
            want_gear, want_retake, want_vr_sel, want_state == MONITOR, want_state, want_k1, want_k2,
            want_boost, want_ramp};
    if ($isunknown(got)) begin
      failed++;
      $display("FAIL %s at %0t ps: unknown output %b", name, $time, got);
    end else if (got === want) passed++;
    else begin
      failed++;
      $display("FAIL %s at %0t ps: got %0h, expected %0h", name, $time, got, want);
    end
    last_state = want_state;
  endtask

  // One reference cycle: the outputs of the new edge are read, then the PFD's
  // wide flag for this cycle is set.
  task automatic tick(input logic wide_level);
    @(posedge ref_clk);
    #500;
    wide = wide_level;
  endtask

  function automatic logic [5:0] ramp_code(input logic [5:0] code, input int step, input bit signed_code);
    int value;
    value = signed_code ? int'($signed(code)) : int'(code);
    return 6'((value * (7 - step)) / 8);  // integer division truncates toward zero
  endfunction

  // RELOCK SEQUENCE
  // The request is set in the cycle before the call. Wide follows hunt_pattern
  // (bit 0 first) and stays low afterwards. With disturb set, a second request
  // with other presets arrives during the hunt and must be ignored. The detector
  // judges each cycle's wide at the second rising edge after it, so lock is found
  // at the edge after the one that ends the fourth low cycle.
  task automatic relock_sequence(input string name, input logic [5:0] k1_code,
                                 input logic [5:0] k2_code, input logic [5:0] boost_code,
                                 input logic [2:0] gear_code, input logic want_vr_sel,
                                 input logic [63:0] hunt_pattern, input int hunt_length,
                                 input int want_detect_cycle, input bit hold_request,
                                 input bit disturb);
    int   low_run;
    int   judged_run;  // low run up to the cycle before last
    int   cycle;
    logic level;

    low_run = 0;
    cycle = 0;
    level = hunt_length > 0 ? hunt_pattern[0] : 1'b0;
    tick(level);
    if (!hold_request) relock_req = 1'b0;
    expect_outputs({name, " relock start"}, RELOCK, 1'b1, 1'b0, want_vr_sel, k1_code, k2_code, boost_code);

    forever begin
      judged_run = low_run;
      low_run = level ? 0 : low_run + 1;
      cycle++;
      level = cycle < hunt_length ? hunt_pattern[cycle] : 1'b0;
      tick(level);
      if (disturb && cycle == 1) begin
        relock_req = 1'b1;
        vr_from_dac = !vr_from_dac;
        k1_preset = ~k1_code;
        k2_preset = ~k2_code;
        boost_preset = ~boost_code;
      end
      if (disturb && cycle == 2) relock_req = 1'b0;
      if (judged_run == 4) break;
      expect_outputs({name, " hunting"}, RELOCK, 1'b1, 1'b0, want_vr_sel, k1_code, k2_code, boost_code);
    end
    check({name, " lock detect cycle"}, cycle, want_detect_cycle);
    expect_outputs({name, " retake"}, RETAKE, 1'b1, 1'b1, 1'b0, k1_code, k2_code, boost_code);

    for (int i = 0; i < SETTLE_CYCLES; i++) begin
      tick(1'b0);
      expect_outputs({name, " settle"}, SETTLE, 1'b1, 1'b0, 1'b0, k1_code, k2_code, boost_code);
    end

    for (int step = 0; step < 8; step++) begin
      tick(1'b0);
      // the pump keeps its code and steps its reference, and relock drops at the last step
      expect_outputs($sformatf("%s ramp step %0d", name, step), RAMP, step < gear_code, 1'b0, 1'b0,
                     ramp_code(k1_code, step, 1), ramp_code(k2_code, step, 1), boost_code,
                     3'(step == 7 ? 7 : step + 1), step == 7);
    end

    tick(1'b0);
    expect_outputs({name, " monitor"}, MONITOR, 1'b0, 1'b0, 1'b0, 6'd0, 6'd0, 6'd0);
  endtask

  // LOSS OF LOCK
  // Runs a wide pattern from the start of MONITOR and checks the cycle where the
  // loss is declared (-1 for none). A cycle's wide counts from the second edge
  // after it.
  task automatic monitor_pattern(input string name, input logic [63:0] pattern, input int length,
                                 input int want_loss_cycle);
    int count;
    int loss_cycle;
    loss_cycle = -1;
    wide = pattern[0];
    for (int cycle = 1; cycle <= length; cycle++) begin
      tick(cycle < length ? pattern[cycle] : 1'b0);
      count = 0;
      for (int j = cycle - 9; j < cycle - 1; j++) if (j >= 0) count += pattern[j];
      if (count >= 3) begin
        loss_cycle = cycle;
        expect_outputs({name, " lost"}, LOST, 1'b0, 1'b0, 1'b0, 6'd0, 6'd0, 6'd0);
        break;
      end
      expect_outputs({name, " monitoring"}, MONITOR, 1'b0, 1'b0, 1'b0, 6'd0, 6'd0, 6'd0);
    end
    check({name, " loss cycle"}, loss_cycle, want_loss_cycle);
  endtask

  // RELOCK TIMEOUT
  // The request is set in the cycle before the call. Wide is high up to cycle
  // quiet_from of the relock and low from there. The feedback is released at
  // edge HUNT_CYCLES, and a lock found after that goes straight to MONITOR at
  // want_lock_cycle (-1 for none). The task returns at lock or at edge last_cycle.
  task automatic timeout_sequence(input string name, input logic [5:0] k1_code,
                                  input logic [5:0] k2_code, input logic [5:0] boost_code,
                                  input logic want_vr_sel, input int quiet_from, input int last_cycle,
                                  input int want_lock_cycle);
    int   low_run;
    int   judged_run;
    int   lock_cycle;
    logic level;

    low_run = 0;
    lock_cycle = -1;
    level = quiet_from > 0;
    tick(level);
    relock_req = 1'b0;
    expect_outputs({name, " relock start"}, RELOCK, 1'b1, 1'b0, want_vr_sel, k1_code, k2_code, boost_code);

    for (int cycle = 1; cycle <= last_cycle; cycle++) begin
      judged_run = low_run;
      low_run = level ? 0 : low_run + 1;
      level = cycle < quiet_from;
      tick(level);
      if (judged_run >= 4) begin
        lock_cycle = cycle;
        expect_outputs({name, " lock without the feedback"}, MONITOR, 1'b0, 1'b0, 1'b0, 6'd0, 6'd0, 6'd0);
        break;
      end
      if (cycle < HUNT_CYCLES)
        expect_outputs({name, " hunting"}, RELOCK, 1'b1, 1'b0, want_vr_sel, k1_code, k2_code, boost_code);
      else
        expect_outputs({name, " narrow loop"}, NARROW, 1'b0, 1'b0, 1'b0, 6'd0, 6'd0, 6'd0);
    end
    check({name, " lock cycle"}, lock_cycle, want_lock_cycle);
  endtask

  task automatic request(input logic dac, input logic [5:0] k1_code, input logic [5:0] k2_code,
                         input logic [5:0] boost_code, input logic [2:0] gear_code);
    vr_from_dac = dac;
    k1_preset = k1_code;
    k2_preset = k2_code;
    boost_preset = boost_code;
    gear_step = gear_code;
    relock_req = 1'b1;
  endtask

  // RAMP RECORD
  logic [5:0] ramp_k1[8];
  logic [2:0] ramp_reference[8];
  int ramp_index = 0;

  always @(posedge ref_clk) begin
    #1;
    if (state == RAMP && ramp_index < 8) begin
      ramp_k1[ramp_index] = k1;
      ramp_reference[ramp_index] = ramp;
      ramp_index++;
    end else if (state != RAMP) ramp_index = 0;
  end

  // UNKNOWN OUTPUTS
  bit reset_seen = 0;
  always @(negedge ref_clk) if (reset_seen) check_known("outputs known");

  // WATCHDOG
  initial begin
    repeat (2000) @(posedge ref_clk);
    failed++;
    $display("FAIL watchdog: the scenarios did not finish in 2000 reference cycles");
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  // SCENARIOS
  int k1_table[8] = '{-11, -9, -8, -6, -4, -3, -1, 0};      // -13 through the ramp
  int reference_table[8] = '{1, 2, 3, 4, 5, 6, 7, 7};      // relock pump at (8 - ramp)/8, off at the last

  initial begin
    // asynchronous reset before any clock edge
    #100 rst_n = 1'b0;
    #100;
    reset_seen = 1;
    expect_outputs("async reset", PRESET, 1'b1, 1'b0, 1'b1, 6'd0, 6'd0, 6'd0);
    tick(1'b0);
    tick(1'b0);
    rst_n = 1'b1;
    boost_preset = 6'd37;
    for (int i = 0; i < 3; i++) begin
      tick(1'b1);
      expect_outputs("preset", PRESET, 1'b1, 1'b0, 1'b1, 6'd0, 6'd0, 6'd37);
    end

    // new N from preset, a run of three lows must not count
    request(1'b1, 6'd14, 6'd10, 6'd31, 3'd3);
    relock_sequence("new N", 6'd14, 6'd10, 6'd31, 3'd3, 1'b1, 64'b0100_0110_0111, 12, 16, 0, 0);

    // three wides spread over nine cycles keep lock, over eight they lose it
    monitor_pattern("loss", 64'h0910_0111, 40, 29);

    // relock after the loss takes V_R from the DAC even when asked for the held V_C1
    request(1'b0, -6'sd13, -6'sd32, 6'd63, 3'd0);
    relock_sequence("after loss", -6'sd13, -6'sd32, 6'd63, 3'd0, 1'b1, 64'b1, 1, 6, 0, 0);
    for (int i = 0; i < 8; i++) begin
      check($sformatf("k1 table step %0d", i), {26'd0, ramp_k1[i]}, {26'd0, 6'(k1_table[i])});
      check($sformatf("ramp table step %0d", i), {29'd0, ramp_reference[i]}, {29'd0, 3'(reference_table[i])});
    end
    monitor_pattern("quiet", 64'h0, 12, -1);

    // phase step while locked, held V_C1, gear opens at the last step
    request(1'b0, 6'd20, -6'sd5, 6'd40, 3'd7);
    relock_sequence("phase step", 6'd20, -6'sd5, 6'd40, 3'd7, 1'b0, 64'b1111, 4, 9, 0, 1);

    // a level request counts once
    request(1'b1, 6'd31, 6'd1, 6'd1, 3'd5);
    relock_sequence("level request", 6'd31, 6'd1, 6'd1, 3'd5, 1'b1, 64'b0, 0, 5, 1, 0);
    monitor_pattern("level held", 64'h0, 10, -1);
    relock_req = 1'b0;
    tick(1'b0);

    // a request on the cycle of a loss of lock also takes V_R from the DAC
    wide = 1'b1;
    tick(1'b1);
    tick(1'b1);
    tick(1'b0);
    expect_outputs("two wides", MONITOR, 1'b0, 1'b0, 1'b0, 6'd0, 6'd0, 6'd0);
    request(1'b0, 6'd9, -6'sd9, 6'd20, 3'd2);
    relock_sequence("loss and request", 6'd9, -6'sd9, 6'd20, 3'd2, 1'b1, 64'b0, 0, 5, 0, 0);

    // no lock in 64 cycles releases the feedback, and the hunt carries on into
    // NARROW: quiet from cycle 60 is judged complete at edge 65
    request(1'b0, 6'd12, -6'sd7, 6'd25, 3'd1);
    timeout_sequence("timeout", 6'd12, -6'sd7, 6'd25, 1'b0, 60, 200, 65);
    monitor_pattern("after timeout", 64'h0, 12, -1);

    // quiet from cycle 59 finds lock at edge 64, which wins over the timeout
    request(1'b1, 6'd12, -6'sd7, 6'd25, 3'd1);
    relock_sequence("last hunting edge", 6'd12, -6'sd7, 6'd25, 3'd1, 1'b1, 64'h07FF_FFFF_FFFF_FFFF, 59, 64,
                    0, 0);

    // a request in NARROW takes V_R from the DAC, and the three quiet cycles of
    // NARROW before it do not count towards the new lock
    request(1'b0, -6'sd20, 6'd3, 6'd50, 3'd6);
    timeout_sequence("timeout held", -6'sd20, 6'd3, 6'd50, 1'b0, 67, 69, -1);
    request(1'b0, 6'd8, 6'd4, 6'd30, 3'd2);
    relock_sequence("request in narrow", 6'd8, 6'd4, 6'd30, 3'd2, 1'b1, 64'b0, 0, 5, 0, 0);

    // reset in the middle of the ramp
    request(1'b1, 6'd14, 6'd10, 6'd31, 3'd3);
    tick(1'b0);
    relock_req = 1'b0;
    wait (state == RAMP);
    #1000 rst_n = 1'b0;
    #1;
    expect_outputs("reset in ramp", PRESET, 1'b1, 1'b0, 1'b1, 6'd0, 6'd0, 6'd0);
    tick(1'b0);
    rst_n = 1'b1;
    tick(1'b0);
    expect_outputs("after reset", PRESET, 1'b1, 1'b0, 1'b1, 6'd0, 6'd0, 6'd31);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
