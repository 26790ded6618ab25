// Gray-code edge counter on fb or osc, read as a windowed count on the reference clock.
`timescale 1ps / 1ps

module faiplace_count #(
    parameter int WIDTH = 14,
    parameter int LIMIT = 2    // largest move of the sample in one reference cycle
) (
    input  logic             ref_clk,
    input  logic             rst_n,
    input  logic             count_clk,
    input  logic             clear,      // the window starts at this edge
    output logic [WIDTH-1:0] count       // edges since, held at all ones once it gets there
);

  logic [WIDTH-1:0] binary, binary_next, gray;
  logic [WIDTH-1:0] sync_first, sync_second;
  logic [WIDTH-1:0] sample, sample_last, move;
  logic [WIDTH:0]   sum;

  function automatic logic [WIDTH-1:0] to_binary(input logic [WIDTH-1:0] code);
    logic [WIDTH-1:0] value;
    value[WIDTH-1] = code[WIDTH-1];
    for (int i = WIDTH - 2; i >= 0; i--) value[i] = value[i+1] ^ code[i];
    return value;
  endfunction

  // GRAY COUNTER
  assign binary_next = binary + WIDTH'(1);

  always_ff @(posedge count_clk or negedge rst_n) begin
    if (!rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

  // SYNCHRONISER
  // One bit of the Gray value moves at a time, so a sample taken during a change reads either the
  // old or the new count.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      sync_first  <= '0;
      sync_second <= '0;
    end else begin
      sync_first  <= gray;
      sync_second <= sync_first;
    end
  end

  // WINDOWED COUNT
  // Adding up the change of the sample in every cycle gives the difference of the samples at both
  // ends of the window, but a count that reaches all ones stays there instead of wrapping.
  // The counted clock keeps running while the reference pauses, so a move above LIMIT in one
  // reference cycle also sets the count to all ones, which the calibration refuses.
  assign move = sample - sample_last;
  assign sum  = {1'b0, count} + {1'b0, move};

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      sample      <= '0;
      sample_last <= '0;
      count       <= '0;
    end else begin
      sample      <= to_binary(sync_second);
      sample_last <= sample;
      if (clear)                                   count <= '0;
      else if (sum[WIDTH] || move > WIDTH'(LIMIT)) count <= '1;
      else                                         count <= sum[WIDTH-1:0];
    end
  end

endmodule
