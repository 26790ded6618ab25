// Register block: shadow codes, the held bank, range checks and status.
`timescale 1ps / 1ps

module faiplace_regs #(
    parameter int ICP_REF   = 20,
    parameter int BOOST_REF = 24,
    parameter int K1_REF    = 18,
    parameter int K2_REF    = 13,
    parameter int GEAR_REF  = 0
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [4:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_write,
    output logic [7:0]  reg_rdata,

    // CONTROL
    output logic        enable,
    output logic        soft_reset,       // one-cycle pulses after the write
    output logic        start_cal,
    output logic        relock_request,

    // SHADOWS
    // Each shadow as it stands after this cycle's drain, which is what a commit takes.
    output logic [2:0]  nsel,
    output logic [3:0]  band,
    output logic [6:0]  icp,
    output logic [5:0]  boost,
    output logic [5:0]  k1,
    output logic [5:0]  k2,
    output logic [6:0]  vr,
    output logic [2:0]  gear,
    input  logic        hold,             // code writes go to the held bank
    input  logic        drain,            // the held bank moves into the shadows
    input  logic        cal_write,        // calibration results into the shadows
    input  logic [3:0]  cal_band,
    input  logic [6:0]  cal_icp,
    input  logic [5:0]  cal_boost,
    input  logic [5:0]  cal_k1,
    input  logic [5:0]  cal_k2,
    input  logic [6:0]  cal_vr,
    input  logic [2:0]  cal_gear,

    // STATUS
    input  logic        locked,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic        loss,             // loss of lock seen this cycle
    input  logic        timeout,          // relock timeout seen this cycle
    input  logic [3:0]  state,
    input  logic [2:0]  relock_state,

    // CALIBRATION RESULTS
    output logic [3:0]  result_band,      // CAL_BAND
    input  logic [13:0] result_low,
    input  logic [13:0] result_mid,
    input  logic [13:0] result_high,
    input  logic [7:0]  result_preset,
    input  logic [14:0] result_pump,
    input  logic [13:0] result_delay_low,
    input  logic [13:0] result_delay_high,
    input  logic [3:0]  search_band
);

  // ADDRESSES
  localparam logic [4:0] CTRL         = 5'h00;
  localparam logic [4:0] STATUS       = 5'h01;
  localparam logic [4:0] STATE        = 5'h02;
  localparam logic [4:0] NSEL         = 5'h03;
  localparam logic [4:0] BAND         = 5'h04;
  localparam logic [4:0] ICP          = 5'h05;
  localparam logic [4:0] BOOST        = 5'h06;
  localparam logic [4:0] K1           = 5'h07;
  localparam logic [4:0] K2           = 5'h08;
  localparam logic [4:0] VR           = 5'h09;
  localparam logic [4:0] GEAR         = 5'h0A;
  localparam logic [4:0] CAL_BAND     = 5'h0B;
  localparam logic [4:0] CAL_COUNT0   = 5'h0C;
  localparam logic [4:0] CAL_COUNT1   = 5'h0E;
  localparam logic [4:0] CAL_COUNT2   = 5'h10;
  localparam logic [4:0] CAL_PRESET   = 5'h12;
  localparam logic [4:0] CAL_PUMP     = 5'h13;
  localparam logic [4:0] CAL_DELAY0   = 5'h15;
  localparam logic [4:0] CAL_DELAY1   = 5'h17;
  localparam logic [4:0] SEARCH_SEL   = 5'h19;

  // Code registers NSEL to GEAR are entries 0 to 7 of the shadow and held banks. Each keeps only
  // its own field, so the bits above it are constant.
  function automatic logic [7:0] field(input logic [2:0] index);
    case (index)
      3'd0, 3'd7:       return 8'h07;
      3'd1:             return 8'h0F;
      3'd2, 3'd6:       return 8'h7F;
      default:          return 8'h3F;
    endcase
  endfunction

  function automatic logic [7:0] reset_value(input logic [2:0] index);
    case (index)
      3'd0:             return 8'd2;
      3'd1:             return 8'd8;
      3'd2:             return 8'(ICP_REF);
      3'd3:             return 8'(BOOST_REF);
      3'd4:             return 8'(K1_REF) & 8'h3F;
      3'd5:             return 8'(K2_REF) & 8'h3F;
      3'd6:             return 8'd64;
      default:          return 8'(GEAR_REF);
    endcase
  endfunction

  logic [7:0][7:0] shadow, held, view;
  logic [7:0]      held_valid;
  logic [7:0][7:0] calibrated;
  logic            loss_of_lock, write_held, write_error, relock_timeout;
  logic            accepted, code_write;
  logic [2:0]      entry;
  logic [7:0]      data;
  logic [7:0]      read_value;

  function automatic logic in_range(input logic [4:0] address, input logic [7:0] value);
    case (address)
      CTRL, STATUS:     return 1'b1;
      NSEL:             return value <= 8'd4;
      BAND, CAL_BAND:   return value <= 8'd15;
      ICP, VR:          return value <= 8'd127;
      BOOST:            return value <= 8'd63;
      K1, K2:           return value[7:5] == 3'b000 || value[7:5] == 3'b111;
      GEAR:             return value <= 8'd7;
      default:          return 1'b0;  // read-only or unused
    endcase
  endfunction

  // DECODE
  assign accepted   = reg_write && in_range(reg_addr, reg_wdata);
  assign code_write = accepted && reg_addr >= NSEL && reg_addr <= GEAR;
  assign entry      = 3'(reg_addr - NSEL);
  assign data       = reg_wdata & field(entry);
  assign calibrated = {8'(cal_gear), 8'(cal_vr), 8'(cal_k2), 8'(cal_k1), 8'(cal_boost), 8'(cal_icp),
                       8'(cal_band), 8'h00};

  always_comb begin
    for (int i = 0; i < 8; i++) view[i] = drain && held_valid[i] ? held[i] : shadow[i];
  end

  assign nsel  = view[0][2:0];
  assign band  = view[1][3:0];
  assign icp   = view[2][6:0];
  assign boost = view[3][5:0];
  assign k1    = view[4][5:0];
  assign k2    = view[5][5:0];
  assign vr    = view[6][6:0];
  assign gear  = view[7][2:0];

  // SHADOWS AND HELD BANK
  // A later write wins: a drain never overwrites a shadow written in the same cycle, and a direct
  // write drops the older held value of its register.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < 8; i++) shadow[i] <= reset_value(3'(i));
      held       <= '0;
      held_valid <= '0;
    end else begin
      for (int i = 0; i < 8; i++) begin
        if (cal_write && i != 0) shadow[i] <= calibrated[i];
        if (drain && held_valid[i]) begin
          shadow[i]     <= held[i];
          held_valid[i] <= 1'b0;
        end
        if (code_write && entry == 3'(i)) begin
          if (hold) begin
            held[i]       <= data;
            held_valid[i] <= 1'b1;
          end else begin
            shadow[i]     <= data;
            held_valid[i] <= 1'b0;
          end
        end
      end
    end
  end

  // CONTROL AND STATUS
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      enable         <= 1'b0;
      soft_reset     <= 1'b0;
      start_cal      <= 1'b0;
      relock_request <= 1'b0;
      result_band    <= '0;
      loss_of_lock   <= 1'b0;
      write_held     <= 1'b0;
      write_error    <= 1'b0;
      relock_timeout <= 1'b0;
      reg_rdata      <= '0;
    end else begin
      soft_reset     <= 1'b0;
      start_cal      <= 1'b0;
      relock_request <= 1'b0;
      if (accepted && reg_addr == CTRL) begin
        enable         <= reg_wdata[0];
        soft_reset     <= reg_wdata[1];
        start_cal      <= reg_wdata[2];
        relock_request <= reg_wdata[3];
      end
      if (accepted && reg_addr == CAL_BAND) result_band <= reg_wdata[3:0];

      if (loss)                                                 loss_of_lock <= 1'b1;
      else if (accepted && reg_addr == STATUS && reg_wdata[3])  loss_of_lock <= 1'b0;
      if (code_write && hold)                                   write_held <= 1'b1;
      else if (accepted && reg_addr == STATUS && reg_wdata[4])  write_held <= 1'b0;
      if (reg_write && !accepted)                               write_error <= 1'b1;
      else if (accepted && reg_addr == STATUS && reg_wdata[5])  write_error <= 1'b0;
      if (timeout)                                              relock_timeout <= 1'b1;
      else if (accepted && reg_addr == STATUS && reg_wdata[6])  relock_timeout <= 1'b0;

      reg_rdata <= read_value;
    end
  end

  // READ
  // Icarus makes an always_comb sensitive to the whole of a vector it selects a constant part of,
  // and says so on every compile, so the fields are taken apart here.
  logic [7:0] code_read, k1_read, k2_read;
  logic [7:0] low_read, mid_read, high_read, pump_read, delay_low_read, delay_high_read;
  logic [7:0] low_read_high, mid_read_high, high_read_high, pump_read_high;
  logic [7:0] delay_low_read_high, delay_high_read_high;

  assign code_read            = shadow[3'(reg_addr - NSEL)];
  assign k1_read              = {{2{shadow[4][5]}}, shadow[4][5:0]};
  assign k2_read              = {{2{shadow[5][5]}}, shadow[5][5:0]};
  assign low_read             = result_low[7:0];
  assign low_read_high        = {2'd0, result_low[13:8]};
  assign mid_read             = result_mid[7:0];
  assign mid_read_high        = {2'd0, result_mid[13:8]};
  assign high_read            = result_high[7:0];
  assign high_read_high       = {2'd0, result_high[13:8]};
  assign pump_read            = result_pump[7:0];
  assign pump_read_high       = {result_pump[14], result_pump[14:8]};
  assign delay_low_read       = result_delay_low[7:0];
  assign delay_low_read_high  = {2'd0, result_delay_low[13:8]};
  assign delay_high_read      = result_delay_high[7:0];
  assign delay_high_read_high = {2'd0, result_delay_high[13:8]};

  always_comb begin
    case (reg_addr)
      CTRL:                             read_value = {7'd0, enable};
      STATUS:                           read_value = {1'b0, relock_timeout, write_error, write_held,
                                                      loss_of_lock, cal_fail, cal_done, locked};
      STATE:                            read_value = {1'b0, relock_state, state};
      NSEL, BAND, ICP, BOOST, VR, GEAR: read_value = code_read;
      K1:                               read_value = k1_read;
      K2:                               read_value = k2_read;
      CAL_BAND:                         read_value = {4'd0, result_band};
      CAL_COUNT0:                       read_value = low_read;
      CAL_COUNT0 + 5'd1:                read_value = low_read_high;
      CAL_COUNT1:                       read_value = mid_read;
      CAL_COUNT1 + 5'd1:                read_value = mid_read_high;
      CAL_COUNT2:                       read_value = high_read;
      CAL_COUNT2 + 5'd1:                read_value = high_read_high;
      CAL_PRESET:                       read_value = result_preset;
      CAL_PUMP:                         read_value = pump_read;
      CAL_PUMP + 5'd1:                  read_value = pump_read_high;
      CAL_DELAY0:                       read_value = delay_low_read;
      CAL_DELAY0 + 5'd1:                read_value = delay_low_read_high;
      CAL_DELAY1:                       read_value = delay_high_read;
      CAL_DELAY1 + 5'd1:                read_value = delay_high_read_high;
      SEARCH_SEL:                       read_value = {4'd0, search_band};
      default:                          read_value = 8'd0;
    endcase
  end

endmodule
