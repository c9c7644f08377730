// ============================================================================
// fesga_ctrl.sv
// Weighted up/down counter with interpolator sequencing
// ============================================================================

`timescale 1ns/1ps

module fesga_ctrl #(
  parameter int CHOP_EDGES = 32
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               act_clk,
  input  logic               enable,
  input  logic [2:0]         tdc_dec,
  output logic               tdc_sync,
  output logic               tdc_meas,
  output logic               tdc_cal,
  output logic [2:0]         tdc_arm,
  output logic [2:0]         tdc_clr,
  output logic [23:0]        tdc_dac,
  output logic [2:0]         tdc_pwr,
  output logic               vf,
  output logic               up_down,
  output logic               chop,
  output logic signed [15:0] result,
  output logic               valid,
  output logic               done,
  output logic               overflow,
  output logic               osc_dead
);

  // --------------------------------------------------------------------------
  // Parameters
  // --------------------------------------------------------------------------

  localparam int FRACTION     = 10;    // fractional bits of a phase
  localparam int RECIP_SHIFT  = 20;    // 1/G is held as 2^20 / G
  localparam int RECIP_WIDTH  = 15;
  localparam int HALF_WIDTH   = 14;    // edges in one half, two watchdog spans
  localparam int CYCLE_WIDTH  = HALF_WIDTH + FRACTION + 2;
  localparam int ACC_WIDTH    = 40;
  localparam int DIV_STEPS    = RECIP_WIDTH;
  localparam int GAIN_MINIMUM = 64;
  localparam int CLEAR_CLOCKS = 2;
  localparam int CHOP_WIDTH   = (CHOP_EDGES > 1) ? $clog2(CHOP_EDGES) : 1;
  localparam int PAIR_EDGES   = (CHOP_EDGES > 0) ? 2 * CHOP_EDGES : 1;

  localparam logic [1:0] TAG_START = 2'd0;
  localparam logic [1:0] TAG_FIRST = 2'd1;
  localparam logic [1:0] TAG_DOWN  = 2'd2;
  localparam logic [1:0] TAG_UP    = 2'd3;

  typedef enum logic [3:0] {
    IDLE,
    CAL_CLEAR,
    CAL_ZERO,
    CAL_SETTLE,
    CAL_ARM,
    CAL_RAMP,
    CAL_HOLD,
    CAL_ONE,
    CAL_DIVIDE,
    ARM_WAIT,
    FIRST_WAIT,
    COUNT,
    CLOSING
  } window_state_t;

  // --------------------------------------------------------------------------
  // Reset release
  // --------------------------------------------------------------------------

  logic reset_meta, reset_clk_n;
  logic act_reset_meta, reset_act_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {reset_clk_n, reset_meta} <= 2'b00;
    else        {reset_clk_n, reset_meta} <= {reset_meta, 1'b1};

  always_ff @(posedge act_clk or negedge rst_n)
    if (!rst_n) {reset_act_n, act_reset_meta} <= 2'b00;
    else        {reset_act_n, act_reset_meta} <= {act_reset_meta, 1'b1};

  // --------------------------------------------------------------------------
  // Synchronisers
  // --------------------------------------------------------------------------

  // The interpolator stops its ramp on the first flop, so the phase it
  // measures and the edge the counter turns on are the same capture.
  logic act_sync1, act_sync2, act_sync3;
  logic enable_sync1, enable_sync2, enable_last;
  logic [2:0] act_filled;

  always_ff @(posedge clk or negedge reset_clk_n)
    if (!reset_clk_n) begin
      {act_sync3, act_sync2, act_sync1}          <= 3'b000;
      {enable_last, enable_sync2, enable_sync1} <= 3'b000;
    end else begin
      {act_sync3, act_sync2, act_sync1}          <= {act_sync2, act_sync1, act_clk};
      {enable_last, enable_sync2, enable_sync1} <= {enable_sync2, enable_sync1, enable};
    end

  assign tdc_sync = act_sync1;

  // The synchroniser resets to 0, so with act_clk high at release its first
  // samples would read as a rising edge. Edges count only once act_sync3
  // holds a true sample.
  logic act_rise, act_fall, enable_rise;
  assign act_rise    = act_filled[2] &  act_sync2 & ~act_sync3;
  assign act_fall    = act_filled[2] & ~act_sync2 &  act_sync3;
  assign enable_rise =  enable_sync2 & ~enable_last;

  // --------------------------------------------------------------------------
  // Clock gates
  // --------------------------------------------------------------------------

  // Every register group below is written so that it also works on the free
  // clock. Its gate opens on every cycle in which one of its registers can
  // change, so the gates save power and change no cycle. Only the
  // synchronisers, the low bits of the edge and watchdog counters, the chop
  // count and the oscillator watch's echo run on clk.
  logic clk_boundary, clk_half, clk_idle, clk_pairs;
  logic clk_channels, clk_divider, clk_sequence;
  logic boundary_enable, half_enable, idle_enable, pairs_enable;
  logic channels_enable, divider_enable, sequence_enable;

  fesga_clock_gate gate_boundary (.clk(clk), .enable(boundary_enable), .gated(clk_boundary));
  fesga_clock_gate gate_half     (.clk(clk), .enable(half_enable),     .gated(clk_half));
  fesga_clock_gate gate_idle     (.clk(clk), .enable(idle_enable),     .gated(clk_idle));
  fesga_clock_gate gate_pairs    (.clk(clk), .enable(pairs_enable),    .gated(clk_pairs));
  fesga_clock_gate gate_channels (.clk(clk), .enable(channels_enable), .gated(clk_channels));
  fesga_clock_gate gate_divider  (.clk(clk), .enable(divider_enable),  .gated(clk_divider));
  fesga_clock_gate gate_sequence (.clk(clk), .enable(sequence_enable), .gated(clk_sequence));

  // --------------------------------------------------------------------------
  // Drive and quadrature
  // --------------------------------------------------------------------------

  assign boundary_enable = act_rise | act_fall | ~act_filled[2];

  always_ff @(posedge clk_boundary or negedge reset_clk_n)
    if (!reset_clk_n) begin
      act_filled <= 3'b000;
      vf         <= 1'b0;
      up_down    <= 1'b0;
    end else begin
      act_filled <= {act_filled[1:0], 1'b1};
      if (act_rise) vf      <= ~vf;
      if (act_fall) up_down <= vf;
    end

  // --------------------------------------------------------------------------
  // Edges in the current half
  // --------------------------------------------------------------------------

  logic [HALF_WIDTH-1:0] half_edges;
  logic [HALF_WIDTH-1:0] half_ended;
  logic [HALF_WIDTH-1:0] half_last;
  logic [1:0]            falls_seen;
  logic [3:0]            half_low;
  logic [HALF_WIDTH-5:0] half_high;
  logic                  half_carry;

  assign half_edges = {half_high, half_low};
  assign half_ended = half_edges + 1'b1;
  assign half_carry = (half_low == 4'hf);

  // The low bits count every edge and the high bits take only their carries.
  always_ff @(posedge clk or negedge reset_clk_n)
    if (!reset_clk_n)  half_low <= '0;
    else if (act_fall) half_low <= '0;
    else               half_low <= half_low + 1'b1;

  assign half_enable = act_fall | half_carry;

  always_ff @(posedge clk_half or negedge reset_clk_n)
    if (!reset_clk_n)    half_high <= '0;
    else if (act_fall)   half_high <= '0;
    else if (half_carry) half_high <= half_high + 1'b1;

  // Halves are kept from reset on, whether a window is open or not.
  always_ff @(posedge clk_boundary or negedge reset_clk_n)
    if (!reset_clk_n) begin
      half_last  <= '0;
      falls_seen <= 2'd0;
    end else if (act_fall) begin
      half_last <= half_ended;
      if (falls_seen != 2'd3) falls_seen <= falls_seen + 2'd1;
    end

  // --------------------------------------------------------------------------
  // Converter channels
  // --------------------------------------------------------------------------

  logic [2:0] start_convert, start_clear, hold_clear;
  logic [2:0] convert_done;
  logic [2:0] channel_busy;
  logic [2:0] channel_active;
  logic [7:0] channel_code [3];

  assign channels_enable = |channel_active;

  for (genvar c = 0; c < 3; c++) begin : g_channel
    logic [2:0] bit_index;
    logic       converting;
    logic [1:0] clear_timer;
    logic [7:0] dac;
    logic [7:0] trial;
    logic [7:0] decided;

    assign trial   = 8'b1 << bit_index;
    assign decided = tdc_dec[c] ? dac : (dac & ~trial);
    assign tdc_dac[8*c +: 8] = dac;
    assign channel_busy[c]   = tdc_clr[c] | converting;

    // A channel held clear with its timer run out waits for a start.
    assign channel_active[c] = start_clear[c] | start_convert[c] | converting | convert_done[c]
                             | (tdc_clr[c] & ((clear_timer != 0) | ~hold_clear[c]));

    always_ff @(posedge clk_channels or negedge reset_clk_n)
      if (!reset_clk_n) begin
        tdc_clr[c]      <= 1'b1;
        clear_timer     <= 2'(CLEAR_CLOCKS - 1);
        converting      <= 1'b0;
        bit_index       <= 3'd7;
        dac             <= 8'h00;
        convert_done[c] <= 1'b0;
        channel_code[c] <= 8'h00;
      end else begin
        convert_done[c] <= 1'b0;

        if (start_clear[c]) begin
          tdc_clr[c]  <= 1'b1;
          clear_timer <= 2'(CLEAR_CLOCKS - 1);
          converting  <= 1'b0;
          dac         <= 8'h00;
        end else if (tdc_clr[c]) begin
          if (clear_timer != 0)  clear_timer <= clear_timer - 1'b1;
          else if (!hold_clear[c]) tdc_clr[c] <= 1'b0;
        end else if (converting) begin
          if (bit_index == 3'd0) begin
            channel_code[c] <= decided;
            convert_done[c] <= 1'b1;
            converting      <= 1'b0;
            dac             <= 8'h00;
            tdc_clr[c]      <= 1'b1;
            clear_timer     <= 2'(CLEAR_CLOCKS - 1);
          end else begin
            dac       <= decided | (trial >> 1);
            bit_index <= bit_index - 1'b1;
          end
        end else if (start_convert[c]) begin
          converting <= 1'b1;
          bit_index  <= 3'd7;
          dac        <= 8'h80;
        end
      end
  end

  // --------------------------------------------------------------------------
  // Window sequencer
  // --------------------------------------------------------------------------

  window_state_t state;
  logic [1:0]    calibrating;     // channel under calibration
  logic [1:0]    pointer;         // channel taking the next boundary
  logic          first_pending;

  logic [7:0]             zero_code  [3];
  logic [RECIP_WIDTH-1:0] reciprocal [3];
  logic [HALF_WIDTH-1:0]  snapshot   [3];
  logic [1:0]             tag        [3];
  logic [2:0]             final_flag;
  logic [2:0]             pending;

  logic [2:0] zero_waiting;        // zero conversions still running
  logic [2:0] gain_waiting;        // one-period conversions still running
  logic [2:0] dividing;

  // The dividers run only during the calibration.
  assign divider_enable = |(convert_done & gain_waiting) | (|dividing);

  // one sequential divider a channel for 2^20 / G
  for (genvar c = 0; c < 3; c++) begin : g_divider
    logic signed [8:0]      gain_measured;
    logic [7:0]             gain_clamped;
    logic [3:0]             step_count;
    logic [7:0]             divisor;
    logic [7:0]             remainder;
    logic [DIV_STEPS-1:0]   numerator;
    logic [DIV_STEPS-1:0]   quotient;
    logic [8:0]             shifted;
    logic                   subtract;

    // Gains under 64 codes are clamped, so that a missing ramp cannot
    // divide by zero.
    assign gain_measured = $signed({1'b0, channel_code[c]}) - $signed({1'b0, zero_code[c]});
    assign gain_clamped  = (gain_measured < GAIN_MINIMUM) ? 8'(GAIN_MINIMUM) : gain_measured[7:0];

    assign shifted  = {remainder, numerator[DIV_STEPS-1]};
    assign subtract = shifted >= {1'b0, divisor};

    // With G of at least 64 the top six quotient bits are zero, so the
    // division starts with the remainder 2^5 that those steps would leave.
    always_ff @(posedge clk_divider or negedge reset_clk_n)
      if (!reset_clk_n) begin
        dividing[c]   <= 1'b0;
        step_count    <= '0;
        divisor       <= 8'd0;
        remainder     <= 8'd0;
        numerator     <= '0;
        quotient      <= '0;
        reciprocal[c] <= '0;
      end else if (convert_done[c] && gain_waiting[c]) begin
        dividing[c] <= 1'b1;
        step_count  <= 4'(DIV_STEPS);
        divisor     <= gain_clamped;
        remainder   <= 8'd32;
        numerator   <= DIV_STEPS'(gain_clamped >> 1);
        quotient    <= '0;
      end else if (dividing[c]) begin
        if (step_count != 0) begin
          remainder  <= subtract ? 8'(shifted - {1'b0, divisor}) : shifted[7:0];
          quotient   <= {quotient[DIV_STEPS-2:0], subtract};
          numerator  <= numerator << 1;
          step_count <= step_count - 1'b1;
        end else begin
          reciprocal[c] <= quotient;
          dividing[c]   <= 1'b0;
        end
      end
  end

  // boundary bookkeeping
  logic [1:0] pointer_next;
  logic [1:0] boundary_tag;
  logic       boundary_final;

  assign pointer_next   = (pointer == 2'd2) ? 2'd0 : pointer + 2'd1;
  assign boundary_tag   = !up_down ? TAG_DOWN : (first_pending ? TAG_FIRST : TAG_UP);
  assign boundary_final = up_down && !first_pending && !enable_sync2;

  // watchdog
  logic [11:0] idle_clocks;
  logic        window_open;
  logic        watchdog_fire;
  logic        collision;
  logic        window_abort;

  assign window_open   = (state != IDLE);
  assign watchdog_fire = window_open && (idle_clocks == 12'hfff) && !(act_rise || act_fall);

  // Arming a channel that is still converting or clearing would corrupt its
  // next ramp, so act_clk too fast for the converter closes the window.
  assign collision    = (state == FIRST_WAIT || (state == COUNT && !boundary_final))
                        && act_fall && channel_busy[pointer_next];
  assign window_abort = watchdog_fire || collision;

  logic       idle_restart;
  logic [3:0] idle_low;
  logic [7:0] idle_high;

  assign idle_clocks  = {idle_high, idle_low};
  assign idle_restart = !window_open || act_rise || act_fall;

  always_ff @(posedge clk or negedge reset_clk_n)
    if (!reset_clk_n)      idle_low <= '0;
    else if (idle_restart) idle_low <= '0;
    else                   idle_low <= idle_low + 1'b1;

  assign idle_enable = idle_restart ? (idle_high != '0) : (idle_low == 4'hf);

  always_ff @(posedge clk_idle or negedge reset_clk_n)
    if (!reset_clk_n)            idle_high <= '0;
    else if (idle_restart)       idle_high <= '0;
    else if (idle_low == 4'hf)   idle_high <= idle_high + 1'b1;

  logic final_latched;

  // Outside COUNT every comparator preamplifier is powered. In COUNT a channel
  // is powered from its arming, a whole half before its ramp, until its clear
  // after the conversion has ended, and tdc_pwr follows one clock later. The
  // pedestal therefore lands on the top plate with the preamplifier's input
  // pair biased, as in the calibration.
  logic [2:0] channel_power;

  assign channel_power = (state == COUNT) ? (tdc_arm | start_convert | channel_busy) : 3'b111;

  // The sequencer, the boundary pipeline and the accumulator act on act_clk
  // falls, finished conversions and the pulses that follow them. In COUNT and
  // IDLE nothing else moves them.
  logic stage0_valid, stage1_valid, stage2_valid;

  assign sequence_enable = (state != IDLE && state != COUNT) || enable_rise || act_fall
                           || window_abort || (|convert_done) || (|start_convert)
                           || (|start_clear) || stage0_valid || stage1_valid
                           || stage2_valid || valid || final_latched
                           || (tdc_pwr != channel_power);

  always_ff @(posedge clk_sequence or negedge reset_clk_n)
    if (!reset_clk_n) begin
      state         <= IDLE;
      calibrating   <= 2'd0;
      pointer       <= 2'd0;
      first_pending <= 1'b0;
      tdc_meas      <= 1'b0;
      tdc_cal       <= 1'b0;
      tdc_arm       <= 3'b000;
      tdc_pwr       <= 3'b111;
      start_convert <= 3'b000;
      start_clear   <= 3'b000;
      hold_clear    <= 3'b111;
      pending       <= 3'b000;
      final_flag    <= 3'b000;
      done          <= 1'b0;
      zero_waiting  <= 3'b000;
      gain_waiting  <= 3'b000;
      for (int c = 0; c < 3; c++) begin
        zero_code[c]  <= 8'h00;
        snapshot[c]   <= '0;
        tag[c]        <= TAG_START;
      end
    end else begin
      start_convert <= 3'b000;
      start_clear   <= 3'b000;
      tdc_pwr       <= channel_power;

      if (window_abort) begin
        state       <= IDLE;
        done        <= 1'b1;
        tdc_meas    <= 1'b0;
        tdc_cal     <= 1'b0;
        tdc_arm     <= 3'b000;
        start_clear <= 3'b111;
        hold_clear  <= 3'b111;
        pending     <= 3'b000;
        zero_waiting <= 3'b000;
        gain_waiting <= 3'b000;
      end else begin
        if (|(convert_done & pending)) pending <= pending & ~convert_done;
        if (|(convert_done & gain_waiting)) gain_waiting <= gain_waiting & ~convert_done;
        if (|(convert_done & zero_waiting)) zero_waiting <= zero_waiting & ~convert_done;
        for (int c = 0; c < 3; c++)
          if (convert_done[c] && zero_waiting[c]) zero_code[c] <= channel_code[c];

        case (state)

          // idle
          IDLE: begin
            if (enable_rise) begin
              state         <= CAL_CLEAR;
              done          <= 1'b0;
              calibrating   <= 2'd0;
              first_pending <= 1'b1;
              hold_clear    <= 3'b000;
              start_clear   <= 3'b111;
              final_flag    <= 3'b000;
            end
          end

          // zero codes of all channels together
          CAL_CLEAR: begin
            if (channel_busy == 3'b000 && start_clear == 3'b000) begin
              start_convert <= 3'b111;
              zero_waiting  <= 3'b111;
              calibrating   <= 2'd0;
              state         <= CAL_ZERO;
            end
          end

          CAL_ZERO: begin
            if (zero_waiting == 3'b000) state <= CAL_SETTLE;
          end

          // one-period ramps one channel at a time, converted while the next ramps
          CAL_SETTLE: begin
            if (!channel_busy[calibrating]) begin
              tdc_arm[calibrating] <= 1'b1;
              state <= CAL_ARM;
            end
          end

          CAL_ARM: begin
            tdc_cal <= 1'b1;
            state   <= CAL_RAMP;
          end

          CAL_RAMP: begin
            tdc_cal <= 1'b0;
            state   <= CAL_HOLD;
          end

          CAL_HOLD: begin
            tdc_arm                    <= 3'b000;
            start_convert[calibrating] <= 1'b1;
            gain_waiting[calibrating]  <= 1'b1;
            if (calibrating == 2'd2) begin
              state <= CAL_ONE;
            end else begin
              calibrating <= calibrating + 2'd1;
              state       <= CAL_SETTLE;
            end
          end

          CAL_ONE: begin
            if (gain_waiting == 3'b000 && start_convert == 3'b000) state <= CAL_DIVIDE;
          end

          CAL_DIVIDE: begin
            if (dividing == 3'b000) state <= ARM_WAIT;
          end

          // arm channel 0 while act_clk is high, ahead of the first up half
          ARM_WAIT: begin
            if (!enable_sync2) begin
              state      <= IDLE;
              done       <= 1'b1;
              hold_clear <= 3'b111;
            end else if (act_rise && !vf && falls_seen >= 2'd2) begin
              tdc_meas <= 1'b1;
              tdc_arm  <= 3'b001;
              pointer  <= 2'd0;
              state    <= FIRST_WAIT;
            end
          end

          FIRST_WAIT: begin
            if (act_fall) begin
              start_convert[pointer] <= 1'b1;
              pending[pointer]       <= 1'b1;
              tag[pointer]           <= TAG_START;
              final_flag[pointer]    <= 1'b0;
              tdc_arm                <= 3'b1 << pointer_next;
              pointer                <= pointer_next;
              state                  <= COUNT;
            end
          end

          // one boundary at every falling act_clk edge
          COUNT: begin
            if (act_fall) begin
              start_convert[pointer] <= 1'b1;
              pending[pointer]       <= 1'b1;
              snapshot[pointer]      <= half_ended;
              tag[pointer]           <= boundary_tag;
              final_flag[pointer]    <= boundary_final;
              if (up_down && first_pending) first_pending <= 1'b0;
              if (boundary_final) begin
                tdc_meas <= 1'b0;
                tdc_arm  <= 3'b000;
                state    <= CLOSING;
              end else begin
                tdc_arm  <= 3'b1 << pointer_next;
                pointer  <= pointer_next;
              end
            end
          end

          CLOSING: begin
            if (final_latched) begin
              state      <= IDLE;
              done       <= 1'b1;
              hold_clear <= 3'b111;
            end
          end

          default: state <= IDLE;
        endcase
      end
    end

  // --------------------------------------------------------------------------
  // Chopper
  // --------------------------------------------------------------------------

  // The pairs are fixed at the first boundary from the shorter of the two
  // halves that end there. The margin covers drift (one thirty-second) and four
  // edges: capture to boundary clock, the interpolator's ramp and a spare.
  logic        [HALF_WIDTH-1:0] half_shorter;
  logic signed [HALF_WIDTH+1:0] chop_room;
  logic        [HALF_WIDTH-1:0] pairs_fit;

  assign half_shorter = (half_ended < half_last) ? half_ended : half_last;
  assign chop_room    = $signed({2'b00, half_shorter}) - $signed({2'b00, half_shorter >> 5}) - 4;
  assign pairs_fit    = (CHOP_EDGES == 0 || chop_room < 0) ? '0
                      : HALF_WIDTH'(chop_room[HALF_WIDTH:0] / PAIR_EDGES);

  logic                  boundary_clock;
  logic [CHOP_WIDTH-1:0] chop_count;
  logic [HALF_WIDTH-1:0] window_pairs;
  logic [HALF_WIDTH-1:0] pairs_left;

  logic pair_ends;

  assign boundary_clock = act_fall && (state == FIRST_WAIT || state == COUNT);
  assign pair_ends      = (pairs_left != '0) && (chop_count == CHOP_WIDTH'(CHOP_EDGES - 1)) && chop;

  // Every boundary clock restarts the pattern from state 0, so every half
  // runs the same pattern and ends in state 0 even when it drifts short.
  always_ff @(posedge clk or negedge reset_clk_n)
    if (!reset_clk_n) begin
      chop       <= 1'b0;
      chop_count <= '0;
    end else if (window_abort) begin
      chop       <= 1'b0;
    end else if (boundary_clock) begin
      chop       <= 1'b0;
      chop_count <= '0;
    end else if (pairs_left != '0) begin
      if (chop_count == CHOP_WIDTH'(CHOP_EDGES - 1)) begin
        chop       <= ~chop;
        chop_count <= '0;
      end else begin
        chop_count <= chop_count + 1'b1;
      end
    end

  // The pair count moves at boundaries and once a chop pair.
  assign pairs_enable = window_abort | boundary_clock | pair_ends;

  always_ff @(posedge clk_pairs or negedge reset_clk_n)
    if (!reset_clk_n) begin
      window_pairs <= '0;
      pairs_left   <= '0;
    end else if (window_abort) begin
      pairs_left <= '0;
    end else if (boundary_clock) begin
      if (state == FIRST_WAIT) begin
        window_pairs <= pairs_fit;
        pairs_left   <= pairs_fit;
      end else begin
        pairs_left   <= boundary_final ? '0 : window_pairs;
      end
    end else if (pair_ends) begin
      pairs_left <= pairs_left - 1'b1;
    end

  // --------------------------------------------------------------------------
  // Boundary arithmetic
  // --------------------------------------------------------------------------

  logic [1:0] finished;
  logic       finished_any;

  always_comb begin
    finished     = 2'd0;
    finished_any = 1'b0;
    for (int c = 0; c < 3; c++)
      if (convert_done[c] && pending[c]) begin
        finished     = 2'(c);
        finished_any = 1'b1;
      end
  end

  // code less pedestal
  logic [1:0]             stage0_tag;
  logic                   stage0_final;
  logic [HALF_WIDTH-1:0]  stage0_edges;
  logic signed [8:0]      code_delta;
  logic [RECIP_WIDTH-1:0] stage0_reciprocal;

  always_ff @(posedge clk_sequence or negedge reset_clk_n)
    if (!reset_clk_n) begin
      stage0_valid      <= 1'b0;
      stage0_tag        <= TAG_START;
      stage0_final      <= 1'b0;
      stage0_edges      <= '0;
      code_delta        <= '0;
      stage0_reciprocal <= '0;
    end else begin
      stage0_valid <= finished_any && !window_abort;
      if (finished_any) begin
        stage0_tag        <= tag[finished];
        stage0_final      <= final_flag[finished];
        stage0_edges      <= snapshot[finished];
        code_delta        <= $signed({1'b0, channel_code[finished]}) - $signed({1'b0, zero_code[finished]});
        stage0_reciprocal <= reciprocal[finished];
      end
    end

  // fraction times reciprocal gain
  logic [1:0]                    stage1_tag;
  logic                          stage1_final;
  logic [HALF_WIDTH-1:0]         stage1_edges;
  logic signed [RECIP_WIDTH+9:0] product;

  always_ff @(posedge clk_sequence or negedge reset_clk_n)
    if (!reset_clk_n) begin
      stage1_valid <= 1'b0;
      stage1_tag   <= TAG_START;
      stage1_final <= 1'b0;
      stage1_edges <= '0;
      product      <= '0;
    end else begin
      stage1_valid <= stage0_valid && !window_abort;
      if (stage0_valid) begin
        stage1_tag   <= stage0_tag;
        stage1_final <= stage0_final;
        stage1_edges <= stage0_edges;
        product      <= code_delta * $signed({1'b0, stage0_reciprocal});
      end
    end

  // cycles of the closed half
  localparam int PHASE_WIDTH = FRACTION + 2;

  logic signed [RECIP_WIDTH+9:0]  product_scaled;
  logic signed [PHASE_WIDTH-1:0]  phase;
  logic signed [PHASE_WIDTH-1:0]  phase_last;
  logic [1:0]                     stage2_tag;
  logic                           stage2_final;
  logic signed [CYCLE_WIDTH-1:0]  cycles;

  assign product_scaled = product >>> (RECIP_SHIFT - FRACTION);

  localparam logic signed [RECIP_WIDTH+9:0] PHASE_HIGH = (2 ** (PHASE_WIDTH - 1)) - 1;
  localparam logic signed [RECIP_WIDTH+9:0] PHASE_LOW  = -(2 ** (PHASE_WIDTH - 1));

  assign phase = (product_scaled > PHASE_HIGH) ? PHASE_WIDTH'(PHASE_HIGH)
               : (product_scaled < PHASE_LOW)  ? PHASE_WIDTH'(PHASE_LOW)
               : PHASE_WIDTH'(product_scaled);

  always_ff @(posedge clk_sequence or negedge reset_clk_n)
    if (!reset_clk_n) begin
      stage2_valid <= 1'b0;
      stage2_tag   <= TAG_START;
      stage2_final <= 1'b0;
      cycles       <= '0;
      phase_last   <= '0;
    end else begin
      stage2_valid <= stage1_valid && !window_abort;
      if (stage1_valid) begin
        stage2_tag   <= stage1_tag;
        stage2_final <= stage1_final;
        cycles       <= $signed({2'b00, stage1_edges, {FRACTION{1'b0}}})
                        + CYCLE_WIDTH'(phase_last) - CYCLE_WIDTH'(phase);
        phase_last   <= phase;
      end
    end

  // weighted sum and latch
  logic signed [ACC_WIDTH-1:0] accumulator;
  logic signed [ACC_WIDTH-1:0] closing_sum;
  logic signed [ACC_WIDTH-1:0] rounded;
  logic signed [ACC_WIDTH-1:0] cycles_wide;

  assign cycles_wide = ACC_WIDTH'(cycles);
  assign closing_sum = accumulator + cycles_wide;
  assign rounded     = (closing_sum + (ACC_WIDTH'(1) <<< FRACTION)) >>> (FRACTION + 1);

  always_ff @(posedge clk_sequence or negedge reset_clk_n)
    if (!reset_clk_n) begin
      accumulator   <= '0;
      result        <= '0;
      valid         <= 1'b0;
      overflow      <= 1'b0;
      final_latched <= 1'b0;
    end else begin
      valid         <= 1'b0;
      final_latched <= 1'b0;

      if (state == IDLE && enable_rise) begin
        accumulator <= '0;
        overflow    <= 1'b0;
      end

      if (window_abort) overflow <= 1'b1;

      if (stage2_valid && !window_abort) begin
        case (stage2_tag)
          TAG_FIRST: accumulator <= cycles_wide;
          TAG_DOWN:  accumulator <= accumulator - (cycles_wide <<< 1);
          TAG_UP: begin
            accumulator <= accumulator + (cycles_wide <<< 1);
            valid       <= 1'b1;
            if (rounded > 32767) begin
              result   <= 16'sh7fff;
              overflow <= 1'b1;
            end else if (rounded < -32768) begin
              result   <= 16'sh8000;
              overflow <= 1'b1;
            end else begin
              result   <= rounded[15:0];
            end
            final_latched <= stage2_final;
          end
          default: ;
        endcase
      end
    end

  // --------------------------------------------------------------------------
  // Oscillator watch on act_clk
  // --------------------------------------------------------------------------

  // A probe toggles on every rising act_clk edge and the oscillator domain
  // echoes it. Only an echo that changes between samples counts as a live
  // clock, so a stopped clock can never look alive by sampling a toggle.
  logic       probe, probe_sync1, echo;
  logic       echo_sample, echo_last;
  logic [1:0] misses;

  always_ff @(posedge clk or negedge reset_clk_n)
    if (!reset_clk_n) {echo, probe_sync1} <= 2'b00;
    else              {echo, probe_sync1} <= {probe_sync1, probe};

  // Sample on the falling edge and judge on the next rising edge, which
  // gives the sample half an act_clk period to settle.
  always_ff @(negedge act_clk or negedge reset_act_n)
    if (!reset_act_n) echo_sample <= 1'b0;
    else              echo_sample <= echo;

  // echo_last leaves reset unequal to the sample, so that the stale echo of
  // the first period after reset is not counted as a miss.
  always_ff @(posedge act_clk or negedge reset_act_n)
    if (!reset_act_n) begin
      probe     <= 1'b0;
      echo_last <= 1'b1;
      misses    <= 2'd0;
      osc_dead  <= 1'b0;
    end else begin
      probe     <= ~probe;
      echo_last <= echo_sample;
      if (echo_sample != echo_last) begin
        misses   <= 2'd0;
        osc_dead <= 1'b0;
      end else if (misses != 2'd2) begin
        misses <= misses + 2'd1;
        if (misses == 2'd1) osc_dead <= 1'b1;
      end
    end

endmodule
