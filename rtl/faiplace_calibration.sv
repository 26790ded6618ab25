// Calibration of the ring gain per band, the loop gain and the delay gain, and the codes from them.
`timescale 1ps / 1ps

module faiplace_calibration #(
    parameter int MID_CODE          = 64,
    parameter int RING_STEP         = 16,
    parameter int WINDOW            = 1024,
    parameter int SETTLE            = 16,
    parameter int SEARCH_WINDOW     = 256,
    parameter int FORCE_CYCLES      = 3,
    parameter int DELAY_STEP        = 17,
    parameter int CODES_PER_COUNT_Q = 276,
    parameter int SHIFT             = 32,
    parameter int K1_NUM            = 110822,
    parameter int K2_NUM            = 81597,
    parameter int BOOST_NUM         = 2376,
    parameter int ICP_NUM           = 1903
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        run,            // held through the calibration, low abandons it
    input  logic [2:0]  nsel,           // M - 8 of the target
    input  logic [3:0]  chosen,         // band search result
    output logic [3:0]  search_band,
    input  logic [13:0] search_count,   // of search_band
    input  logic [13:0] fb_count,
    input  logic [13:0] osc_count,
    output logic        fb_clear,
    output logic        osc_clear,

    // DRIVES
    output logic [3:0]  drive_band,
    output logic [6:0]  drive_vr,
    output logic        drive_preset,
    output logic        drive_force_up,
    output logic        drive_engage,   // with k1 at K1_CAL
    output logic        drive_osc_en,

    // RESULT
    output logic        done,
    output logic        failed,
    output logic [6:0]  code_icp,
    output logic [5:0]  code_boost,
    output logic [5:0]  code_k1,
    output logic [5:0]  code_k2,
    output logic [6:0]  code_vr,

    // MEASUREMENTS
    input  logic [3:0]  read_band,
    output logic [13:0] read_low,       // CAL_COUNT0 of read_band
    output logic [13:0] read_mid,
    output logic [13:0] read_high,
    output logic [7:0]  read_preset,
    output logic [14:0] pump,           // signed
    output logic [13:0] delay_low,
    output logic [13:0] delay_high
);

  // WIDTHS
  // A gain product dR D of 2^P_WIDTH or more is refused, because it already gives K1 and K2 above
  // 63, so the products by K1_NUM and K2_NUM stay narrow. D itself is below 2^28.
  localparam int Q_BITS = 13;
  localparam int SEARCH_RATIO = WINDOW / SEARCH_WINDOW;
  localparam int SCALE_WIDTH = $clog2(12 * CODES_PER_COUNT_Q * SEARCH_RATIO + 1);
  localparam int K_LARGEST = K1_NUM > K2_NUM ? K1_NUM : K2_NUM;
  localparam int K_WIDTH = K_LARGEST > 1 ? $clog2(K_LARGEST + 1) : 1;
  localparam int K_SMALLEST = K1_NUM == 0 ? K2_NUM : K2_NUM == 0 ? K1_NUM : K1_NUM < K2_NUM ? K1_NUM : K2_NUM;
  localparam int K_LOG = K_SMALLEST > 1 ? $clog2(K_SMALLEST + 1) - 1 : 0;
  localparam int P_LIMIT = SHIFT + 6 - K_LOG;
  localparam int P_WIDTH = K_SMALLEST == 0 || P_LIMIT > 42 ? 42 : P_LIMIT < 8 ? 8 : P_LIMIT;
  localparam int SPAN_WIDTH = $clog2(2 * RING_STEP + 1);
  localparam int A_WIDTH = P_WIDTH + 1 > 29 ? P_WIDTH + 1 : 29;
  localparam int B_WIDTH_1 = SCALE_WIDTH > 14 ? SCALE_WIDTH : 14;
  localparam int B_WIDTH_2 = K_WIDTH > B_WIDTH_1 ? K_WIDTH : B_WIDTH_1;
  localparam int B_WIDTH = SPAN_WIDTH > B_WIDTH_2 ? SPAN_WIDTH : B_WIDTH_2;
  localparam int PRODUCT_WIDTH = A_WIDTH + B_WIDTH;
  localparam int NUM_WIDTH_1 = $clog2(BOOST_NUM + 1) > 28 ? $clog2(BOOST_NUM + 1) : 28;
  localparam int DIVIDEND_WIDTH = $clog2(ICP_NUM + 1) > NUM_WIDTH_1 ? $clog2(ICP_NUM + 1) : NUM_WIDTH_1;
  localparam int TIMER_WIDTH = $clog2((WINDOW > SETTLE ? WINDOW : SETTLE) + 1);

  localparam logic [13:0] FULL = '1;
  localparam logic signed [PRODUCT_WIDTH-1:0] MID = PRODUCT_WIDTH'(MID_CODE);
  localparam logic signed [PRODUCT_WIDTH-1:0] REACH_LOW = PRODUCT_WIDTH'(-RING_STEP);
  localparam logic signed [PRODUCT_WIDTH-1:0] REACH_HIGH = PRODUCT_WIDTH'(127 + RING_STEP);
  localparam logic signed [PRODUCT_WIDTH-1:0] CENTRE_LOW = PRODUCT_WIDTH'(RING_STEP);
  localparam logic signed [PRODUCT_WIDTH-1:0] CENTRE_HIGH = PRODUCT_WIDTH'(127 - RING_STEP);
  localparam logic signed [PRODUCT_WIDTH-1:0] K_TWICE_LIMIT = PRODUCT_WIDTH'(62);  // K of 31 at most

  // STEPS
  localparam logic [4:0] IDLE          = 5'd0;
  localparam logic [4:0] ESTIMATE      = 5'd1;   // p0 of the band from its search count
  localparam logic [4:0] MEASURE_WAIT  = 5'd2;
  localparam logic [4:0] MEASURE_COUNT = 5'd3;
  localparam logic [4:0] CENTRE        = 5'd4;   // p1 from the count at p0
  localparam logic [4:0] RING_LOW      = 5'd5;
  localparam logic [4:0] RING_MID      = 5'd6;
  localparam logic [4:0] RING_HIGH     = 5'd7;
  localparam logic [4:0] LOCK_CHECK    = 5'd8;
  localparam logic [4:0] LOCK_PRODUCT  = 5'd9;
  localparam logic [4:0] LOCK_DIVIDE   = 5'd10;
  localparam logic [4:0] PUMP_WAIT     = 5'd11;
  localparam logic [4:0] PUMP_RELEASE  = 5'd12;
  localparam logic [4:0] PUMP_FORCE    = 5'd13;
  localparam logic [4:0] PUMP_COUNT    = 5'd14;
  localparam logic [4:0] DELAY_TRACK   = 5'd15;
  localparam logic [4:0] DELAY_HOLD    = 5'd16;
  localparam logic [4:0] DELAY_LOW     = 5'd17;
  localparam logic [4:0] DELAY_HIGH    = 5'd18;
  localparam logic [4:0] GAIN_PRODUCT  = 5'd19;  // D0 D1
  localparam logic [4:0] GAIN_DIVIDE   = 5'd20;  // D
  localparam logic [4:0] SCALE_PRODUCT = 5'd21;  // dR D
  localparam logic [4:0] K1_PRODUCT    = 5'd22;
  localparam logic [4:0] K2_PRODUCT    = 5'd23;
  localparam logic [4:0] BOOST_DIVIDE  = 5'd24;
  localparam logic [4:0] ICP_DIVIDE    = 5'd25;
  localparam logic [4:0] DONE          = 5'd26;
  localparam logic [4:0] FAILED        = 5'd27;

  logic [4:0]             step, resume;
  logic [TIMER_WIDTH-1:0] timer;
  logic                   measure_osc;
  logic [13:0]            measured;
  logic [13:0]            window_count;
  logic [3:0]             band;
  logic [6:0]             centre;                // p1 of band

  logic [15:0][13:0]      ring_low, ring_mid, ring_high;
  logic [15:0][7:0]       presets;

  logic                   chosen_valid;
  logic [13:0]            chosen_low, chosen_mid, chosen_high;
  logic [6:0]             chosen_centre;
  logic [13:0]            ring_gain;             // dR
  logic                   lock_negative;
  logic [27:0]            delay_value;           // D
  logic [P_WIDTH-1:0]     gain_product;          // dR D

  // ARITHMETIC UNITS
  logic                             multiply_start, multiply_done;
  logic signed [A_WIDTH-1:0]        multiplicand;
  logic [B_WIDTH-1:0]               multiplier;
  logic signed [PRODUCT_WIDTH-1:0]  product;
  logic                             divide_start, divide_done;
  logic [DIVIDEND_WIDTH-1:0]        dividend, quotient;
  logic [13:0]                      divisor;

  faiplace_multiply #(.MULTIPLICAND_WIDTH(A_WIDTH), .MULTIPLIER_WIDTH(B_WIDTH)) multiply (
      .ref_clk     (ref_clk),
      .rst_n       (rst_n),
      .start       (multiply_start),
      .multiplicand(multiplicand),
      .multiplier  (multiplier),
      .done        (multiply_done),
      .product     (product)
  );

  faiplace_divide #(.DIVIDEND_WIDTH(DIVIDEND_WIDTH), .DIVISOR_WIDTH(14)) divide (
      .ref_clk (ref_clk),
      .rst_n   (rst_n),
      .start   (divide_start),
      .dividend(dividend),
      .divisor (divisor),
      .done    (divide_done),
      .quotient(quotient)
  );

  // OPERANDS
  logic [B_WIDTH-1:0]              count_scale;    // M CODES_PER_COUNT_Q
  logic signed [14:0]              count_error;
  logic [DIVIDEND_WIDTH-1:0]       magnitude;      // of the lock code product, below 2^20
  logic [13:0]                     pump_divisor;

  assign count_scale = B_WIDTH'((32'(nsel) + 32'd8) * CODES_PER_COUNT_Q);
  assign pump_divisor = pump[13:0];
  assign magnitude = DIVIDEND_WIDTH'(product < 0 ? -product : product);

  always_comb begin
    case (step)
      ESTIMATE:     count_error = $signed(15'(SEARCH_WINDOW)) - $signed({1'b0, search_count});
      CENTRE:       count_error = $signed(15'(WINDOW)) - $signed({1'b0, measured});
      default:      count_error = $signed(15'(WINDOW)) - $signed({1'b0, chosen_mid});
    endcase

    case (step)
      GAIN_PRODUCT:             multiplicand = A_WIDTH'({1'b0, delay_low});
      SCALE_PRODUCT:            multiplicand = A_WIDTH'({1'b0, delay_value});
      K1_PRODUCT, K2_PRODUCT:   multiplicand = A_WIDTH'({1'b0, gain_product});
      default:                  multiplicand = A_WIDTH'(count_error);
    endcase

    case (step)
      ESTIMATE:      multiplier = B_WIDTH'(count_scale * B_WIDTH'(SEARCH_RATIO));
      CENTRE:        multiplier = count_scale;
      LOCK_PRODUCT:  multiplier = B_WIDTH'(2 * RING_STEP);
      GAIN_PRODUCT:  multiplier = B_WIDTH'(delay_high);
      SCALE_PRODUCT: multiplier = B_WIDTH'(ring_gain);
      K1_PRODUCT:    multiplier = B_WIDTH'(K1_NUM);
      default:       multiplier = B_WIDTH'(K2_NUM);
    endcase

    case (step)
      LOCK_DIVIDE:  begin dividend = magnitude;                   divisor = ring_gain;               end
      GAIN_DIVIDE:  begin dividend = DIVIDEND_WIDTH'(product);     divisor = delay_low - delay_high;  end
      BOOST_DIVIDE: begin dividend = DIVIDEND_WIDTH'(BOOST_NUM);   divisor = pump_divisor;            end
      default:      begin dividend = DIVIDEND_WIDTH'(ICP_NUM);     divisor = pump_divisor;            end
    endcase
  end

  // RESULTS OF EACH STEP
  logic signed [PRODUCT_WIDTH-1:0]    shifted, estimate, centre_wide;
  logic [6:0]                         estimate_code, centre_code;
  logic                               reachable;
  logic signed [DIVIDEND_WIDTH+1:0]   lock_code;
  logic signed [14:0]                 pump_value;
  logic signed [PRODUCT_WIDTH-1:0]    k_twice;         // floor(2 K), and round(K) = (k_twice + 1) / 2
  logic [5:0]                         k_code;
  logic                               k_fits;

  function automatic logic [6:0] clamp_centre(input logic signed [PRODUCT_WIDTH-1:0] value);
    if (value < CENTRE_LOW) return 7'(RING_STEP);
    if (value > CENTRE_HIGH) return 7'(127 - RING_STEP);
    return value[6:0];
  endfunction

  assign shifted       = product >>> Q_BITS;
  assign estimate      = MID + shifted;
  assign reachable     = estimate >= REACH_LOW && estimate <= REACH_HIGH;
  assign estimate_code = clamp_centre(estimate);
  assign centre_wide   = $signed(PRODUCT_WIDTH'(drive_vr)) + shifted;
  assign centre_code   = clamp_centre(centre_wide);
  assign lock_code     = lock_negative ? $signed((DIVIDEND_WIDTH + 2)'(chosen_centre)) - $signed({2'b00, quotient})
                                       : $signed((DIVIDEND_WIDTH + 2)'(chosen_centre)) + $signed({2'b00, quotient});
  assign pump_value    = $signed({1'b0, measured}) - $signed({1'b0, chosen_low});
  assign k_twice       = product >>> (SHIFT - 1);
  assign k_fits        = k_twice <= K_TWICE_LIMIT;
  assign k_code        = 6'((k_twice + PRODUCT_WIDTH'(1)) >>> 1);

  // MEASUREMENT
  assign window_count = measure_osc ? osc_count : fb_count;
  assign fb_clear     = step == MEASURE_WAIT && timer == TIMER_WIDTH'(SETTLE - 1) && !measure_osc;
  assign osc_clear    = step == MEASURE_WAIT && timer == TIMER_WIDTH'(SETTLE - 1) && measure_osc;

  assign done   = step == DONE;
  assign failed = step == FAILED;

  assign search_band = band;
  // A band that was not calibrated in the last calibration reads as zero, so only its flag is
  // cleared at the start.
  assign read_preset = presets[read_band];
  assign read_low    = read_preset[7] ? ring_low[read_band] : '0;
  assign read_mid    = read_preset[7] ? ring_mid[read_band] : '0;
  assign read_high   = read_preset[7] ? ring_high[read_band] : '0;

  // SEQUENCE
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      step           <= IDLE;
      resume         <= IDLE;
      timer          <= '0;
      measure_osc    <= 1'b0;
      measured       <= '0;
      band           <= '0;
      centre         <= '0;
      ring_low       <= '0;
      ring_mid       <= '0;
      ring_high      <= '0;
      presets        <= '0;
      chosen_valid   <= 1'b0;
      chosen_low     <= '0;
      chosen_mid     <= '0;
      chosen_high    <= '0;
      chosen_centre  <= '0;
      ring_gain      <= '0;
      lock_negative  <= 1'b0;
      delay_value    <= '0;
      gain_product   <= '0;
      pump           <= '0;
      delay_low      <= '0;
      delay_high     <= '0;
      code_icp       <= '0;
      code_boost     <= '0;
      code_k1        <= '0;
      code_k2        <= '0;
      code_vr        <= '0;
      multiply_start <= 1'b0;
      divide_start   <= 1'b0;
      drive_band     <= '0;
      drive_vr       <= 7'(MID_CODE);
      drive_preset   <= 1'b1;
      drive_force_up <= 1'b0;
      drive_engage   <= 1'b0;
      drive_osc_en   <= 1'b0;
    end else if (!run) begin
      step           <= IDLE;
      multiply_start <= 1'b0;
      divide_start   <= 1'b0;
      drive_vr       <= 7'(MID_CODE);
      drive_preset   <= 1'b1;
      drive_force_up <= 1'b0;
      drive_engage   <= 1'b0;
      drive_osc_en   <= 1'b0;
    end else begin
      multiply_start <= 1'b0;
      divide_start   <= 1'b0;

      case (step)
        IDLE: begin
          presets        <= '0;
          chosen_valid   <= 1'b0;
          pump           <= '0;
          delay_low      <= '0;
          delay_high     <= '0;
          band           <= '0;
          step           <= ESTIMATE;
          multiply_start <= 1'b1;
        end

        // RING GAIN, EVERY REACHABLE BAND
        ESTIMATE: begin
          if (multiply_done) begin
            if (reachable) begin
              drive_band  <= band;
              drive_vr    <= estimate_code;
              measure_osc <= 1'b0;
              timer       <= '0;
              resume      <= CENTRE;
              step        <= MEASURE_WAIT;
            end else if (band == 4'd15) begin
              step <= LOCK_CHECK;
            end else begin
              band           <= band + 4'd1;
              multiply_start <= 1'b1;
            end
          end
        end

        MEASURE_WAIT: begin
          if (timer == TIMER_WIDTH'(SETTLE - 1)) begin
            timer <= '0;
            step  <= MEASURE_COUNT;
          end else begin
            timer <= timer + TIMER_WIDTH'(1);
          end
        end

        // A count of all ones comes from a paused reference or a glitch, never from the ring or the
        // delay in range, so every window of the calibration fails on it.
        MEASURE_COUNT: begin
          if (timer == TIMER_WIDTH'(WINDOW)) begin
            measured <= window_count;
            if (window_count == FULL) begin
              step <= FAILED;
            end else begin
              step           <= resume;
              multiply_start <= resume == CENTRE;
            end
          end else begin
            timer <= timer + TIMER_WIDTH'(1);
          end
        end

        CENTRE: begin
          if (multiply_done) begin
            centre   <= centre_code;
            drive_vr <= centre_code - 7'(RING_STEP);
            timer    <= '0;
            resume   <= RING_LOW;
            step     <= MEASURE_WAIT;
          end
        end

        RING_LOW: begin
          ring_low[band] <= measured;
          if (band == chosen) chosen_low <= measured;
          drive_vr <= centre;
          timer    <= '0;
          resume   <= RING_MID;
          step     <= MEASURE_WAIT;
        end

        RING_MID: begin
          ring_mid[band] <= measured;
          if (band == chosen) chosen_mid <= measured;
          drive_vr <= centre + 7'(RING_STEP);
          timer    <= '0;
          resume   <= RING_HIGH;
          step     <= MEASURE_WAIT;
        end

        RING_HIGH: begin
          ring_high[band] <= measured;
          presets[band]   <= {1'b1, centre};
          if (band == chosen) begin
            chosen_high   <= measured;
            chosen_centre <= centre;
            chosen_valid  <= 1'b1;
          end
          if (band == 4'd15) begin
            step <= LOCK_CHECK;
          end else begin
            band           <= band + 4'd1;
            step           <= ESTIMATE;
            multiply_start <= 1'b1;
          end
        end

        // BAND AND LOCK CODE
        LOCK_CHECK: begin
          ring_gain <= chosen_high - chosen_low;
          if (!chosen_valid || chosen_high <= chosen_low ||
              chosen_low == '0 || chosen_mid == '0 || chosen_high == '0) begin
            step <= FAILED;
          end else begin
            step           <= LOCK_PRODUCT;
            multiply_start <= 1'b1;
          end
        end

        LOCK_PRODUCT: begin
          if (multiply_done) begin
            lock_negative <= product < 0;
            step          <= LOCK_DIVIDE;
            divide_start  <= 1'b1;
          end
        end

        LOCK_DIVIDE: begin
          if (divide_done) begin
            if (lock_code < 0 || lock_code > 127) begin
              step <= FAILED;
            end else begin
              code_vr    <= lock_code[6:0];
              drive_band <= chosen;
              drive_vr   <= chosen_centre - 7'(RING_STEP);
              timer      <= '0;
              step       <= PUMP_WAIT;
            end
          end
        end

        // LOOP GAIN
        PUMP_WAIT: begin
          if (timer == TIMER_WIDTH'(SETTLE - 1)) begin
            drive_preset <= 1'b0;
            timer        <= '0;
            step         <= PUMP_RELEASE;
          end else begin
            timer <= timer + TIMER_WIDTH'(1);
          end
        end

        PUMP_RELEASE: begin
          if (timer == TIMER_WIDTH'(1)) begin
            drive_force_up <= 1'b1;
            timer          <= '0;
            step           <= PUMP_FORCE;
          end else begin
            timer <= timer + TIMER_WIDTH'(1);
          end
        end

        PUMP_FORCE: begin
          if (timer == TIMER_WIDTH'(FORCE_CYCLES - 1)) begin
            drive_force_up <= 1'b0;
            measure_osc    <= 1'b0;
            timer          <= '0;
            resume         <= PUMP_COUNT;
            step           <= MEASURE_WAIT;
          end else begin
            timer <= timer + TIMER_WIDTH'(1);
          end
        end

        PUMP_COUNT: begin
          pump         <= pump_value;
          drive_preset <= 1'b1;
          drive_vr     <= 7'(MID_CODE);
          timer        <= '0;
          if (measured == '0 || pump_value <= 0) step <= FAILED;
          else                                   step <= DELAY_TRACK;
        end

        // DELAY GAIN
        DELAY_TRACK: begin
          if (timer == TIMER_WIDTH'(SETTLE - 1)) begin
            drive_engage <= 1'b1;
            drive_osc_en <= 1'b1;
            step         <= DELAY_HOLD;
          end else begin
            timer <= timer + TIMER_WIDTH'(1);
          end
        end

        // The DAC moves one cycle after engage, so that V_R is held at the settled middle code.
        DELAY_HOLD: begin
          drive_vr    <= 7'(MID_CODE - DELAY_STEP);
          measure_osc <= 1'b1;
          timer       <= '0;
          resume      <= DELAY_LOW;
          step        <= MEASURE_WAIT;
        end

        DELAY_LOW: begin
          delay_low <= measured;
          drive_vr  <= 7'(MID_CODE + DELAY_STEP);
          timer     <= '0;
          resume    <= DELAY_HIGH;
          step      <= MEASURE_WAIT;
        end

        DELAY_HIGH: begin
          delay_high   <= measured;
          drive_engage <= 1'b0;
          drive_osc_en <= 1'b0;
          drive_vr     <= 7'(MID_CODE);
          if (delay_low <= measured || measured == '0) begin
            step <= FAILED;
          end else begin
            step           <= GAIN_PRODUCT;
            multiply_start <= 1'b1;
          end
        end

        // ARITHMETIC
        GAIN_PRODUCT: begin
          if (multiply_done) begin
            step         <= GAIN_DIVIDE;
            divide_start <= 1'b1;
          end
        end

        GAIN_DIVIDE: begin
          if (divide_done) begin
            delay_value    <= quotient[27:0];
            step           <= SCALE_PRODUCT;
            multiply_start <= 1'b1;
          end
        end

        SCALE_PRODUCT: begin
          if (multiply_done) begin
            gain_product <= product[P_WIDTH-1:0];
            if (product >= $signed(PRODUCT_WIDTH'(1) << P_WIDTH)) begin
              step <= FAILED;
            end else begin
              step           <= K1_PRODUCT;
              multiply_start <= 1'b1;
            end
          end
        end

        K1_PRODUCT: begin
          if (multiply_done) begin
            code_k1 <= k_code;
            if (!k_fits) begin
              step <= FAILED;
            end else begin
              step           <= K2_PRODUCT;
              multiply_start <= 1'b1;
            end
          end
        end

        K2_PRODUCT: begin
          if (multiply_done) begin
            code_k2 <= k_code;
            if (!k_fits) begin
              step <= FAILED;
            end else begin
              step         <= BOOST_DIVIDE;
              divide_start <= 1'b1;
            end
          end
        end

        BOOST_DIVIDE: begin
          if (divide_done) begin
            code_boost <= quotient[5:0];
            if (quotient == '0 || quotient > DIVIDEND_WIDTH'(63)) begin
              step <= FAILED;
            end else begin
              step         <= ICP_DIVIDE;
              divide_start <= 1'b1;
            end
          end
        end

        ICP_DIVIDE: begin
          if (divide_done) begin
            code_icp <= quotient[6:0];
            if (quotient == '0 || quotient > DIVIDEND_WIDTH'(127)) step <= FAILED;
            else                                                   step <= DONE;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
