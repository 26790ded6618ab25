// Shared shift-and-add multiplier of a signed multiplicand by an unsigned multiplier.
`timescale 1ps / 1ps

module faiplace_multiply #(
    parameter int MULTIPLICAND_WIDTH = 30,
    parameter int MULTIPLIER_WIDTH   = 17
) (
    input  logic                                                ref_clk,
    input  logic                                                rst_n,
    input  logic                                                start,
    input  logic signed [MULTIPLICAND_WIDTH-1:0]                multiplicand,
    input  logic        [MULTIPLIER_WIDTH-1:0]                  multiplier,
    output logic                                                done,     // one cycle
    output logic signed [MULTIPLICAND_WIDTH+MULTIPLIER_WIDTH-1:0] product   // from done on
);

  localparam int STEP_WIDTH = $clog2(MULTIPLIER_WIDTH + 1);

  // The multiplier goes in least significant bit first, so the adder is only as wide as the
  // multiplicand and the product shifts down past it.
  logic signed [MULTIPLICAND_WIDTH-1:0] multiplicand_held;
  logic signed [MULTIPLICAND_WIDTH:0]   high, sum;
  logic [MULTIPLIER_WIDTH-1:0]          low;       // multiplier bits still to use, then the product
  logic [STEP_WIDTH-1:0]                step;

  assign sum     = high + (low[0] ? (MULTIPLICAND_WIDTH + 1)'(multiplicand_held) : '0);
  assign product = {high[MULTIPLICAND_WIDTH-1:0], low};

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      multiplicand_held <= '0;
      high              <= '0;
      low               <= '0;
      step              <= '0;
      done              <= 1'b0;
    end else if (start) begin
      multiplicand_held <= multiplicand;
      high              <= '0;
      low               <= multiplier;
      step              <= STEP_WIDTH'(MULTIPLIER_WIDTH);
      done              <= 1'b0;
    end else if (step != '0) begin
      high <= sum >>> 1;
      low  <= {sum[0], low[MULTIPLIER_WIDTH-1:1]};
      step <= step - STEP_WIDTH'(1);
      done <= step == STEP_WIDTH'(1);
    end else begin
      done <= 1'b0;
    end
  end

endmodule
