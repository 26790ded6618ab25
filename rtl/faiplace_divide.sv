// Shared restoring divider whose quotient is rounded half up.
`timescale 1ps / 1ps

module faiplace_divide #(
    parameter int DIVIDEND_WIDTH = 28,
    parameter int DIVISOR_WIDTH  = 14
) (
    input  logic                      ref_clk,
    input  logic                      rst_n,
    input  logic                      start,
    input  logic [DIVIDEND_WIDTH-1:0] dividend,
    input  logic [DIVISOR_WIDTH-1:0]  divisor,
    output logic                      done,      // one cycle, the quotient holds until the next start
    output logic [DIVIDEND_WIDTH-1:0] quotient
);

  localparam int STEP_WIDTH = $clog2(DIVIDEND_WIDTH + 2);

  logic [DIVISOR_WIDTH-1:0] divisor_held;
  logic [DIVISOR_WIDTH-1:0] remainder;
  logic [DIVISOR_WIDTH:0]   trial;
  logic [STEP_WIDTH-1:0]    step;       // quotient bits still to find, then the rounding

  assign trial = {remainder, quotient[DIVIDEND_WIDTH-1]};

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      divisor_held <= '0;
      remainder    <= '0;
      quotient     <= '0;
      step         <= '0;
      done         <= 1'b0;
    end else if (start) begin
      divisor_held <= divisor;
      remainder    <= '0;
      quotient     <= dividend;
      step         <= STEP_WIDTH'(DIVIDEND_WIDTH + 1);
      done         <= 1'b0;
    end else if (step > STEP_WIDTH'(1)) begin
      if (trial >= {1'b0, divisor_held}) begin
        remainder <= DIVISOR_WIDTH'(trial - {1'b0, divisor_held});
        quotient  <= {quotient[DIVIDEND_WIDTH-2:0], 1'b1};
      end else begin
        remainder <= trial[DIVISOR_WIDTH-1:0];
        quotient  <= {quotient[DIVIDEND_WIDTH-2:0], 1'b0};
      end
      step <= step - STEP_WIDTH'(1);
    end else if (step == STEP_WIDTH'(1)) begin
      if ({remainder, 1'b0} >= {1'b0, divisor_held}) quotient <= quotient + DIVIDEND_WIDTH'(1);
      step <= '0;
      done <= 1'b1;
    end else begin
      done <= 1'b0;
    end
  end

endmodule
