// Loop bench logic: the relock control beside the bench's reference clock, in one Icarus run.
`timescale 1ps / 1ps

module loop_bench #(
    parameter int PERIOD = 8000,
    parameter int SYNC_AFTER = 16000,
    parameter int LAG = 2000,
    parameter int STEP_CYCLE = 1000,
    parameter int STEP = 0,
    parameter int SECOND_CYCLE = 1000,
    parameter int SECOND = 0
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       relock_req,
    input  logic       vr_from_dac,
    input  logic       wide,
    input  logic [5:0] k1_preset,
    input  logic [5:0] k2_preset,
    input  logic [5:0] boost_preset,
    input  logic [2:0] gear_step,
    input  logic       fb,
    output logic       preset,
    output logic       pfd_rst,
    output logic       engage,
    output logic       relock,
    output logic       gear,
    output logic       retake,
    output logic       vr_sel,
    output logic [5:0] k1,
    output logic [5:0] k2,
    output logic [5:0] boost,
    output logic [2:0] ramp,
    output logic       locked,
    output logic [2:0] state,
    output logic       reference
);

  faiplace_relock control (.*);

  reference_clock #(
      .PERIOD(PERIOD), .SYNC_AFTER(SYNC_AFTER), .LAG(LAG), .STEP_CYCLE(STEP_CYCLE), .STEP(STEP),
      .SECOND_CYCLE(SECOND_CYCLE), .SECOND(SECOND)
  ) clock (
      .fb(fb),
      .ref_clk(reference)
  );

endmodule
