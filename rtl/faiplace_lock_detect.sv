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
  logic       wide_late;    // wide_sampled, one rising edge later
  logic       hunt_late;    // hunt and watch of the cycle that wide_late was taken in
  logic       watch_late;
  logic [1:0] low_count;
  logic [6:0] history;      // previous seven samples while watching
  logic [3:0] wide_count;

  // WIDE SAMPLE
  // The PFD sets wide around the rising reference edge and clears it just after
  // the falling edge, so it is taken on the falling edge.
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) wide_sampled <= 1'b0;
    else        wide_sampled <= wide;
  end

  // RISING-EDGE COPY
  // The sample is registered again before any decision, so that no path from the falling edge
  // reaches the next state in half a cycle. Hunt and watch are delayed with it, so each sample is
  // judged by the state of its own cycle, and lock and loss come one cycle later.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      wide_late  <= 1'b0;
      hunt_late  <= 1'b0;
      watch_late <= 1'b0;
    end else begin
      wide_late  <= wide_sampled;
      hunt_late  <= hunt;
      watch_late <= watch;
    end
  end

  // FOUR LOW CYCLES IN A ROW
  assign found = hunt && hunt_late && !wide_late && low_count == 2'd3;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)                       low_count <= 2'd0;
    else if (!hunt_late || wide_late) low_count <= 2'd0;
    else if (low_count != 2'd3)       low_count <= low_count + 2'd1;
  end

  // THREE WIDE CYCLES IN ANY EIGHT
  always_comb begin
    wide_count = {3'd0, wide_late};
    for (int i = 0; i < 7; i++) wide_count = wide_count + {3'd0, history[i]};
  end

  assign lost = watch && watch_late && wide_count >= 4'd3;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)           history <= 7'd0;
    else if (!watch_late) history <= 7'd0;
    else                  history <= {history[5:0], wide_late};
  end

endmodule
