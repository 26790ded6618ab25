// Self-checking testbench of the shared multiplier and divider on random and extreme operands.
`timescale 1ps / 1ps

module faiplace_arithmetic_tb;

  localparam int A_WIDTH = 29;
  localparam int B_WIDTH = 17;
  localparam int DIVIDEND_WIDTH = 28;

  logic ref_clk = 1'b0;
  logic rst_n = 1'b0;

  logic                               multiply_start = 1'b0, multiply_done;
  logic signed [A_WIDTH-1:0]          multiplicand = '0;
  logic [B_WIDTH-1:0]                 multiplier = '0;
  logic signed [A_WIDTH+B_WIDTH-1:0]  product;
  logic                               divide_start = 1'b0, divide_done;
  logic [DIVIDEND_WIDTH-1:0]          dividend = '0, quotient;
  logic [13:0]                        divisor = 14'd1;

  int passed = 0;
  int failed = 0;
  int seed = 17;

  faiplace_multiply #(.MULTIPLICAND_WIDTH(A_WIDTH), .MULTIPLIER_WIDTH(B_WIDTH)) multiply (
      .ref_clk(ref_clk), .rst_n(rst_n), .start(multiply_start), .multiplicand(multiplicand),
      .multiplier(multiplier), .done(multiply_done), .product(product));

  faiplace_divide #(.DIVIDEND_WIDTH(DIVIDEND_WIDTH), .DIVISOR_WIDTH(14)) divide (
      .ref_clk(ref_clk), .rst_n(rst_n), .start(divide_start), .dividend(dividend), .divisor(divisor),
      .done(divide_done), .quotient(quotient));

  always #4000 ref_clk = !ref_clk;

  task automatic check(input string name, input longint got, input longint want);
    if (got == want) passed++;
    else begin
      failed++;
      $display("FAIL %s: got %0d, expected %0d", name, got, want);
    end
  endtask

  task automatic run_multiply(input longint a, input longint b);
    int cycles;
    @(negedge ref_clk);
    multiplicand = A_WIDTH'(a);
    multiplier = B_WIDTH'(b);
    multiply_start = 1'b1;
    @(negedge ref_clk);
    multiply_start = 1'b0;
    cycles = 0;
    while (!multiply_done && cycles < 100) begin
      @(negedge ref_clk);
      cycles++;
    end
    check($sformatf("%0d times %0d", a, b), product, a * b);
    check("multiply cycles", cycles, B_WIDTH);
  endtask

  // floor(a / b + 1/2)
  task automatic run_divide(input longint a, input longint b);
    int cycles;
    @(negedge ref_clk);
    dividend = DIVIDEND_WIDTH'(a);
    divisor = 14'(b);
    divide_start = 1'b1;
    @(negedge ref_clk);
    divide_start = 1'b0;
    cycles = 0;
    while (!divide_done && cycles < 100) begin
      @(negedge ref_clk);
      cycles++;
    end
    check($sformatf("%0d over %0d", a, b), quotient, (2 * a + b) / (2 * b));
    check("divide cycles", cycles, DIVIDEND_WIDTH + 1);
  endtask

  initial begin
    repeat (2) @(posedge ref_clk);
    rst_n = 1'b1;

    // EXTREMES
    run_multiply(-(64'sd1 <<< (A_WIDTH - 1)), (64'd1 << B_WIDTH) - 1);
    run_multiply((64'sd1 <<< (A_WIDTH - 1)) - 1, (64'd1 << B_WIDTH) - 1);
    run_multiply(-1, 1);
    run_multiply(-15359, 13248);
    run_multiply(1024, 0);
    run_multiply(0, 81597);
    run_divide((64'd1 << DIVIDEND_WIDTH) - 1, 1);
    run_divide((64'd1 << DIVIDEND_WIDTH) - 1, 16383);
    run_divide(5, 10);     // a half rounds up
    run_divide(4, 10);
    run_divide(15, 10);
    run_divide(0, 7);
    run_divide(2376, 77);

    // RANDOM, FIXED SEED
    for (int i = 0; i < 300; i++) begin
      run_multiply(longint'($signed(A_WIDTH'($random(seed)))), longint'({1'b0, B_WIDTH'($random(seed))}));
      run_divide(longint'({1'b0, DIVIDEND_WIDTH'($random(seed))}), longint'({1'b0, 14'($random(seed))}) | 1);
    end

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
