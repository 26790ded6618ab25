// Testbench top that runs faiplace_logic on a free reference, with fb and osc as clocks the plant sets.
`timescale 1ps / 1fs

module faiplace_logic_bench;

  localparam real REF_HALF_PS = 4000.0;

  // REFERENCE
  // ref_run is changed by the bench only while ref_raw is low, so a pause never cuts a pulse.
  logic ref_raw = 1'b0;
  logic ref_run = 1'b1;
  wire  ref_clk = ref_raw & ref_run;

  always #(REF_HALF_PS) ref_raw = ~ref_raw;

  // FB AND OSC
  // The plant sets each half period in ps, 0 stopping the clock. The logic only counts these
  // edges, so they carry the plant's frequency and not its phase.
  real  fb_half_ps = 0.0;
  real  osc_half_ps = 0.0;
  logic fb = 1'b0;
  logic osc = 1'b0;
  int   fb_edges = 0;  // rising fb edges since time zero

  always begin
    if (fb_half_ps > 0.0) #(fb_half_ps) fb = ~fb;
    else #(REF_HALF_PS) fb = 1'b0;
  end

  always begin
    if (osc_half_ps > 0.0) #(osc_half_ps) osc = ~osc;
    else #(REF_HALF_PS) osc = 1'b0;
  end

  always @(posedge fb) fb_edges = fb_edges + 1;

  // BENCH INPUTS
  // rst_n starts high so that the bench's reset is a falling edge. Icarus takes no edge from a
  // reset that is low from time zero, and the fb and osc counters see no clock while the bias is off.
  logic       rst_n = 1'b1;
  logic       wide = 1'b1;
  logic [4:0] reg_addr = 5'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_write = 1'b0;

  // LOGIC
  logic [7:0] reg_rdata;
  logic       bias_en, preset, pfd_rst, engage, relock, gear, retake, vr_sel, force_up, osc_en;
  logic       locked, cal_fail;
  logic [2:0] nsel, ramp;
  logic [3:0] band, state;
  logic [6:0] icp, vr_code;
  logic [5:0] boost, k1, k2;

  faiplace_logic dut (
      .ref_clk  (ref_clk),
      .rst_n    (rst_n),
      .fb       (fb),
      .osc      (osc),
      .wide     (wide),
      .reg_addr (reg_addr),
      .reg_wdata(reg_wdata),
      .reg_write(reg_write),
      .reg_rdata(reg_rdata),
      .bias_en  (bias_en),
      .nsel     (nsel),
      .band     (band),
      .icp      (icp),
      .boost    (boost),
      .ramp     (ramp),
      .k1       (k1),
      .k2       (k2),
      .vr_code  (vr_code),
      .preset   (preset),
      .pfd_rst  (pfd_rst),
      .engage   (engage),
      .relock   (relock),
      .gear     (gear),
      .retake   (retake),
      .vr_sel   (vr_sel),
      .force_up (force_up),
      .osc_en   (osc_en),
      .locked   (locked),
      .cal_fail (cal_fail),
      .state    (state)
  );

  wire lost_flag = state == 4'd6;  // sequencer in LOST

  // PLANT PINS
  // One vector, so that the bench wakes on any change of what the plant sees. ref_run is in it
  // because a pause changes the plant's cycle too, and the state and flags for the bench's record.
  wire [58:0] pins = {ref_run, locked, cal_fail, state, preset, pfd_rst, engage, relock, gear, retake, vr_sel, force_up, osc_en,
                      bias_en, nsel, band, icp, boost, ramp, k1, k2, vr_code};

endmodule
