// Band search: the band whose fb count at the middle preset comes nearest the search window.
`timescale 1ps / 1ps

module faiplace_band_search #(
    parameter int SETTLE        = 16,
    parameter int SEARCH_WINDOW = 256
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        run,          // held through the search, low abandons it
    input  logic [13:0] count,        // fb count
    output logic        count_clear,
    output logic [3:0]  band,         // band under test
    output logic        done,
    output logic [3:0]  chosen,       // result of the last search that finished
    input  logic [3:0]  read_band,
    output logic [13:0] read_count    // count of read_band in the last search
);

  localparam int TIMER_WIDTH = $clog2((SETTLE > SEARCH_WINDOW ? SETTLE : SEARCH_WINDOW) + 1);
  localparam logic [13:0] TARGET = 14'(SEARCH_WINDOW);

  localparam logic [1:0] IDLE  = 2'd0;
  localparam logic [1:0] WAIT  = 2'd1;
  localparam logic [1:0] COUNT = 2'd2;
  localparam logic [1:0] DONE  = 2'd3;

  logic [1:0]             step;
  logic [TIMER_WIDTH-1:0] timer;
  logic [15:0][13:0]      counts;
  logic [13:0]            distance, best_distance;
  logic [3:0]             best;
  logic                   better;

  assign distance    = count >= TARGET ? count - TARGET : TARGET - count;
  assign better      = distance < best_distance;  // a tie keeps the lower band
  assign count_clear = step == WAIT && timer == TIMER_WIDTH'(SETTLE - 1);
  assign done        = step == DONE;
  assign read_count  = counts[read_band];

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      step          <= IDLE;
      timer         <= '0;
      band          <= '0;
      counts        <= '0;
      best_distance <= '1;
      best          <= '0;
      chosen        <= '0;
    end else if (!run) begin
      step  <= IDLE;
      timer <= '0;
    end else begin
      case (step)
        IDLE: begin
          band          <= '0;
          best_distance <= '1;
          best          <= '0;
          timer         <= '0;
          step          <= WAIT;
        end

        WAIT: begin
          if (timer == TIMER_WIDTH'(SETTLE - 1)) begin
            timer <= '0;
            step  <= COUNT;
          end else begin
            timer <= timer + TIMER_WIDTH'(1);
          end
        end

        COUNT: begin
          if (timer == TIMER_WIDTH'(SEARCH_WINDOW)) begin
            counts[band] <= count;
            if (better) begin
              best_distance <= distance;
              best          <= band;
            end
            timer <= '0;
            if (band == 4'd15) begin
              chosen <= better ? band : best;
              step   <= DONE;
            end else begin
              band <= band + 4'd1;
              step <= WAIT;
            end
          end else begin
            timer <= timer + TIMER_WIDTH'(1);
          end
        end

        default: ;
      endcase
    end
  end

endmodule
