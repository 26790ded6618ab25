// Bench reference clock that takes its phase from one fb edge and then runs free.
`timescale 1ps / 1ps

module reference_clock #(
    parameter int PERIOD = 8000,
    parameter int SYNC_AFTER = 16000,   // the first fb rising edge after this sets the phase
    parameter int LAG = 2000,           // fb edge after the ref_clk edge it is compared with
    parameter int STEP_CYCLE = 1000,    // edges after the sync from which STEP is added
    parameter int STEP = 0,
    parameter int SECOND_CYCLE = 1000,
    parameter int SECOND = 0
) (
    input  logic fb,
    output logic ref_clk
);

  longint anchor;
  longint edge_time;
  bit     synced;
  event   phase_set;

  // FREE RUN UNTIL THE SYNC
  initial begin : free_run
    ref_clk = 1'b0;
    synced = 1'b0;
    forever begin
      #(PERIOD / 4);
      ref_clk = 1'b1;
      #(PERIOD / 2);
      ref_clk = 1'b0;
      #(PERIOD / 4);
    end
  end

  // PHASE FROM FB
  // A sync while the clock is high waits for its fall, so that no short pulse reaches the loop.
  // The first synced edge comes LAG before the fb edge one period after the sync edge.
  always @(posedge fb) begin
    if (!synced && $time >= SYNC_AFTER) begin
      synced = 1'b1;
      anchor = $time + PERIOD - LAG;
      if (ref_clk) @(negedge ref_clk);
      disable free_run;
      while (anchor < $time + PERIOD / 4) anchor = anchor + PERIOD;
      -> phase_set;
    end
  end

  // SYNCED EDGES
  initial begin
    @(phase_set);
    for (int count = 0; ; count++) begin
      edge_time = anchor + longint'(count) * PERIOD;
      if (count >= STEP_CYCLE) edge_time = edge_time + STEP;
      if (count >= SECOND_CYCLE) edge_time = edge_time + SECOND;
      if (edge_time < $time + 1) edge_time = $time + 1;
      #(edge_time - $time);
      ref_clk = 1'b1;
      #(PERIOD / 2);
      ref_clk = 1'b0;
    end
  end

endmodule
