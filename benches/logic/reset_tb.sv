// Reset test of faiplace_logic: counts the output ports with an unknown bit after reset.
`timescale 1ps / 1ps

module reset_tb;

  localparam int PERIOD = 8000;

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

  int unknown = 0;

  faiplace_logic dut (.*);

  // fb and osc run unrelated to the reference through the reset
  always #(PERIOD / 2) ref_clk = !ref_clk;
  always #3100 fb = !fb;
  always #1900 osc = !osc;

  // Each port is tested as its own variable, because Icarus once reported a false unknown for
  // $isunknown of a concatenation.
  task automatic count(input bit is_unknown);
    if (is_unknown) unknown++;
  endtask

  initial begin
    #1000 rst_n = 1'b0;
    repeat (3) @(posedge ref_clk);
    #1000 rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    #1000;

    count($isunknown(reg_rdata));
    count($isunknown(bias_en));
    count($isunknown(nsel));
    count($isunknown(band));
    count($isunknown(icp));
    count($isunknown(boost));
    count($isunknown(ramp));
    count($isunknown(k1));
    count($isunknown(k2));
    count($isunknown(vr_code));
    count($isunknown(preset));
    count($isunknown(pfd_rst));
    count($isunknown(engage));
    count($isunknown(relock));
    count($isunknown(gear));
    count($isunknown(retake));
    count($isunknown(vr_sel));
    count($isunknown(force_up));
    count($isunknown(osc_en));
    count($isunknown(locked));
    count($isunknown(cal_fail));
    count($isunknown(state));

    $display("unknown_outputs = %0d", unknown);
    $finish(0);  // without the simulator's own line
  end

endmodule
