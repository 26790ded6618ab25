// Lock and loss-of-lock detection from the PFD's wide flag.
`timescale 1ps / 1ps

module faiplace_lock_detect (
    input  logic ref_clk,
    input  logic rst_n,
    input  logic wide,
    input  logic hunt,    // count low cycles towards lock
    input  logic watch,   // fill the loss-of-lock window
    output logic found,
    output logic lost
);

  logic       wide_sampled;
  logic [1:0] low_count;
  logic [6:0] history;    // previous seven samples while watching
  logic [3:0] wide_count;

  // WIDE SAMPLE
  // The PFD sets wide around the rising reference edge and clears it just after
  // the falling edge, so it is taken on the falling edge.
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) wide_sampled <= 1'b0;
    else        wide_sampled <= wide;
  end

  // FOUR LOW CYCLES IN A ROW
  assign found = hunt && !wide_sampled && low_count == 2'd3;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)                     low_count <= 2'd0;
    else if (!hunt || wide_sampled) low_count <= 2'd0;
    else if (low_count != 2'd3)     low_count <= low_count + 2'd1;
  end

  // THREE WIDE CYCLES IN ANY EIGHT
  always_comb begin
    wide_count = {3'd0, wide_sampled};
    for (int i = 0; i < 7; i++) wide_count = wide_count + {3'd0, history[i]};
  end

  assign lost = watch && wide_count >= 4'd3;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)      history <= 7'd0;
    else if (!watch) history <= 7'd0;
    else             history <= {history[5:0], wide_sampled};
  end

endmodule
