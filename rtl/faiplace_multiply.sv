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
    output logic signed [MULTIPLICAND_WIDTH+MULTIPLIER_WIDTH-1:0] product
);

  localparam int PRODUCT_WIDTH = MULTIPLICAND_WIDTH + MULTIPLIER_WIDTH;
  localparam int STEP_WIDTH = $clog2(MULTIPLIER_WIDTH + 1);

  logic signed [MULTIPLICAND_WIDTH-1:0] multiplicand_held;
  logic [MULTIPLIER_WIDTH-1:0]          bits_left;      // multiplier, most significant bit first
  logic [STEP_WIDTH-1:0]                step;
  logic [PRODUCT_WIDTH-1:0]             addend;

  assign addend = bits_left[MULTIPLIER_WIDTH-1]
                  ? {{MULTIPLIER_WIDTH{multiplicand_held[MULTIPLICAND_WIDTH-1]}}, multiplicand_held}
                  : '0;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      multiplicand_held <= '0;
      bits_left         <= '0;
      step              <= '0;
      product           <= '0;
      done              <= 1'b0;
    end else if (start) begin
      multiplicand_held <= multiplicand;
      bits_left         <= multiplier;
      step              <= STEP_WIDTH'(MULTIPLIER_WIDTH);
      product           <= '0;
      done              <= 1'b0;
    end else if (step != '0) begin
      product   <= $signed({product[PRODUCT_WIDTH-2:0], 1'b0} + addend);
      bits_left <= {bits_left[MULTIPLIER_WIDTH-2:0], 1'b0};
      step      <= step - STEP_WIDTH'(1);
      done      <= step == STEP_WIDTH'(1);
    end else begin
      done <= 1'b0;
    end
  end

endmodule
