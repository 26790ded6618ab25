// Relock sequencer that drives the filter preset, the state feedback and its handover ramp.
`timescale 1ps / 1ps

module faiplace_relock #(
    parameter int SETTLE_CYCLES = 2,  // cycles between the V_R retake and the ramp
    parameter int HUNT_CYCLES   = 64  // relock cycles without lock before the feedback is released
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       relock_req,
    input  logic       vr_from_dac,
    input  logic       wide,
    input  logic [5:0] k1_preset,     // signed
    input  logic [5:0] k2_preset,     // signed
    input  logic [5:0] boost_preset,
    input  logic [2:0] gear_step,
    output logic       preset,
    output logic       pfd_rst,
    output logic       engage,
    output logic       relock,
    output logic       gear,
    output logic       retake,
    output logic       vr_sel,
    output logic [5:0] k1,
    output logic [5:0] k2,
    output logic [5:0] boost,
    output logic [2:0] ramp,          // relock pump at (8 - ramp)/8 of its reference
    output logic       locked,
    output logic [2:0] state
);

  localparam logic [2:0] PRESET  = 3'd0;
  localparam logic [2:0] RELOCK  = 3'd1;
  localparam logic [2:0] RETAKE  = 3'd2;
  localparam logic [2:0] SETTLE  = 3'd3;
  localparam logic [2:0] RAMP    = 3'd4;
  localparam logic [2:0] MONITOR = 3'd5;
  localparam logic [2:0] LOST    = 3'd6;
  localparam logic [2:0] NARROW  = 3'd7;  // relock timed out, narrow loop alone

  localparam int HUNT_WIDTH = $clog2(HUNT_CYCLES);

  logic [2:0]            state_next;
  logic [2:0]            count, count_next;  // settle wait, then ramp step
  logic [HUNT_WIDTH-1:0] hunt_count, hunt_count_next;
  logic                  request_seen;
  logic                  request;
  logic                  found;
  logic                  lost;
  logic                  from_dac;
  logic                  active_next;
  logic [5:0]            k1_base, k2_base;
  logic [2:0]            gear_base;

  // RAMP SCALING
  // Step i of the ramp holds (7 - i)/8 of the feedback codes, truncated toward
  // zero, so the last step is exactly zero for every code. The relock pump keeps
  // its code and steps its reference current instead, because a bit switched on
  // in mid-ramp starts cold and puts its mirror's mismatch into vc1.
  function automatic logic [5:0] scale_signed(input logic [5:0] code, input logic [2:0] step);
    logic signed [9:0] product;
    product = $signed(code) * $signed({1'b0, 3'd7 - step});
    if (product < 0) product = product + 10'sd7;
    return 6'(product >>> 3);
  endfunction

  // LOCK DETECT
  // The hunt carries on from RELOCK into NARROW, but a request in NARROW starts a new one, so the
  // cycle of the request does not count towards it.
  faiplace_lock_detect detect (
      .ref_clk(ref_clk),
      .rst_n  (rst_n),
      .wide   (wide),
      .hunt   (state == RELOCK || (state == NARROW && !request)),
      .watch  (state == MONITOR),
      .found  (found),
      .lost   (lost)
  );

  // REQUEST EDGE
  // A level request counts once, so a request held high does not restart the
  // relock after lock.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) request_seen <= 1'b0;
    else        request_seen <= relock_req;
  end

  assign request = relock_req && !request_seen;

  // After a loss of lock or a timeout the held V_C1 is not a lock voltage, so V_R
  // is taken from the DAC whatever vr_from_dac says.
  assign from_dac = vr_from_dac || state == LOST || state == NARROW || (state == MONITOR && lost);

  // NEXT STATE
  always_comb begin
    state_next = state;
    count_next = count;
    hunt_count_next = hunt_count;
    case (state)
      PRESET: if (request) state_next = RELOCK;
      RELOCK: begin
        if (found) state_next = RETAKE;
        else if (hunt_count == HUNT_WIDTH'(HUNT_CYCLES - 1)) state_next = NARROW;
        hunt_count_next = hunt_count + HUNT_WIDTH'(1);
      end
      RETAKE: begin
        count_next = 3'd0;
        state_next = SETTLE_CYCLES == 0 ? RAMP : SETTLE;
      end
      SETTLE: begin
        if (count == 3'(SETTLE_CYCLES - 1)) begin
          state_next = RAMP;
          count_next = 3'd0;
        end else begin
          count_next = count + 3'd1;
        end
      end
      RAMP: begin
        if (count == 3'd7) state_next = MONITOR;
        else count_next = count + 3'd1;
      end
      MONITOR: begin
        if (request) state_next = RELOCK;
        else if (lost) state_next = LOST;
      end
      LOST: if (request) state_next = RELOCK;
      // The feedback is already off, so a lock found here needs no retake or ramp.
      NARROW: begin
        if (request) state_next = RELOCK;
        else if (found) state_next = MONITOR;
      end
    endcase
    if (state_next == RELOCK && state != RELOCK) begin
      count_next = 3'd0;
      hunt_count_next = '0;
    end
  end

  assign active_next = state_next == RELOCK || state_next == RETAKE ||
                       state_next == SETTLE || state_next == RAMP;

  // STATE AND CONTROLS
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= PRESET;
      count      <= 3'd0;
      hunt_count <= '0;
      preset     <= 1'b1;
      engage     <= 1'b0;
      relock     <= 1'b1;
      gear       <= 1'b1;
      retake     <= 1'b0;
      vr_sel     <= 1'b1;
      locked     <= 1'b0;
    end else begin
      state      <= state_next;
      count      <= count_next;
      hunt_count <= hunt_count_next;
      preset     <= state_next == PRESET;
      engage     <= active_next;
      // warm through the preset, off at the last ramp step
      relock     <= state_next == PRESET || (active_next && !(state_next == RAMP && count_next == 3'd7));
      gear       <= state_next == PRESET || (active_next && !(state_next == RAMP && count_next >= gear_base));
      retake     <= state_next == RETAKE;
      locked     <= state_next == MONITOR;
      if (state_next == RELOCK && state != RELOCK)           vr_sel <= from_dac;
      else if (state_next == RETAKE || state_next == NARROW) vr_sel <= 1'b0;
    end
  end

  // DETECTOR RELEASE
  // The detector leaves reset on the falling edge, half a cycle after the relock starts, so that
  // whichever of ref and fb comes first in the next cycle is seen. Released on the rising edge, a
  // reference that leads fb would let the fb edge through alone and pump the wrong way for a cycle.
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) pfd_rst <= 1'b1;
    else        pfd_rst <= state == PRESET;
  end

  // CODES
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      k1_base    <= 6'd0;
      k2_base    <= 6'd0;
      gear_base  <= 3'd0;
      k1         <= 6'd0;
      k2         <= 6'd0;
      boost      <= 6'd0;
      ramp       <= 3'd0;
    end else if (state_next == RELOCK && state != RELOCK) begin
      k1_base    <= k1_preset;
      k2_base    <= k2_preset;
      gear_base  <= gear_step;
      k1         <= k1_preset;
      k2         <= k2_preset;
      boost      <= boost_preset;
      ramp       <= 3'd0;
    end else if (state_next == PRESET) begin
      // The relock pump's mirror gates take tens of nanoseconds to charge once their code is
      // applied, so the boost code is applied through the preset, while the detector is held reset.
      k1         <= 6'd0;
      k2         <= 6'd0;
      boost      <= boost_preset;
      ramp       <= 3'd0;
    end else if (state_next == RAMP) begin
      k1         <= scale_signed(k1_base, count_next);
      k2         <= scale_signed(k2_base, count_next);
      ramp       <= count_next == 3'd7 ? 3'd7 : count_next + 3'd1;
    end else if (!active_next) begin
      k1         <= 6'd0;
      k2         <= 6'd0;
      boost      <= 6'd0;
      ramp       <= 3'd0;
    end
  end

endmodule
