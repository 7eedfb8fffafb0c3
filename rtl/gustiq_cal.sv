// ------------------------------------------------------------------------
// gustiq_cal.sv   carrier leakage calibration search
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module gustiq_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic [5:0] code_i,
  output logic [5:0] code_q,
  output logic       det_en,
  output logic       samp_a,
  output logic       samp_b,
  output logic       az,
  output logic       latch,
  output logic       cal_done,
  output logic       cal_fail
);

  // ----------------------------------------------------------------------
  // Constants
  // ----------------------------------------------------------------------

  localparam logic signed [6:0] PROBE        = 7'sd7;
  localparam logic signed [6:0] LIMIT        = 7'sd24;
  localparam logic signed [5:0] TOP          = 6'sd24;
  localparam logic signed [5:0] BOTTOM       = -6'sd24;
  localparam logic [2:0]        WAIT_LAST    = 3'd7;
  localparam logic [5:0]        DECISION_CAP = 6'd60;

  localparam logic [2:0] IDLE    = 3'd0;
  localparam logic [2:0] WAIT    = 3'd1;
  localparam logic [2:0] PROBE_A = 3'd2;
  localparam logic [2:0] PROBE_B = 3'd3;
  localparam logic [2:0] DECIDE  = 3'd4;
  localparam logic [2:0] DONE    = 3'd5;

  // ----------------------------------------------------------------------
  // State
  // ----------------------------------------------------------------------

  logic [2:0] phase;
  logic [2:0] wait_count;
  logic [5:0] decisions;
  logic       axis;           // 0 = I, 1 = Q
  logic       latch_half;

  // per axis: estimate, step as a shift of 8 LSB, last direction,
  // whether it has moved yet, and reversals counted at 1 LSB
  logic signed [5:0] est_i, est_q;
  logic [1:0]        shift_i, shift_q;
  logic              dir_i, dir_q;
  logic              moved_i, moved_q;
  logic [1:0]        turns_i, turns_q;

  logic stop_i, stop_q;
  assign stop_i = turns_i == 2'd2;
  assign stop_q = turns_q == 2'd2;

  // ----------------------------------------------------------------------
  // Decision on the present axis
  // ----------------------------------------------------------------------

  // Where the search rule is silent: the first move of an axis is never a
  // reversal. A reversal counts as one at 1 LSB only when the step was
  // already 1 LSB before it, so the one that halves 2 LSB to 1 LSB does not.
  // The clamp test uses the step before halving, and a reversing move is
  // made with the halved step. The move of the stopping decision is kept,
  // and a 60th decision that stops the last axis is a normal end, not the cap.

  logic signed [5:0] est_now;
  logic [1:0]        shift_now;
  logic              dir_now, moved_now;
  logic [1:0]        turns_now;

  logic signed [6:0] step_old, step_new, target_old, target_new;
  logic              turned, blocked, reversal, at_one;
  logic signed [5:0] est_moved;
  logic [1:0]        shift_moved, turns_moved;

  always_comb begin
    est_now   = axis ? est_q   : est_i;
    shift_now = axis ? shift_q : shift_i;
    dir_now   = axis ? dir_q   : dir_i;
    moved_now = axis ? moved_q : moved_i;
    turns_now = axis ? turns_q : turns_i;

    step_old   = 7'sd8 >>> shift_now;
    target_old = cmp ? est_now + step_old : est_now - step_old;
    blocked    = target_old > LIMIT || target_old < -LIMIT;
    turned     = moved_now && (cmp != dir_now);
    reversal   = turned || blocked;
    at_one     = shift_now == 2'd3;

    shift_moved = (reversal && !at_one) ? shift_now + 2'd1 : shift_now;
    turns_moved = (reversal && at_one) ? turns_now + 2'd1 : turns_now;

    step_new   = 7'sd8 >>> shift_moved;
    target_new = cmp ? est_now + step_new : est_now - step_new;
    if (target_new > LIMIT)
      est_moved = TOP;
    else if (target_new < -LIMIT)
      est_moved = BOTTOM;
    else
      est_moved = 6'(target_new);
  end

  // ----------------------------------------------------------------------
  // Next state
  // ----------------------------------------------------------------------

  logic [2:0]        phase_n;
  logic [2:0]        wait_count_n;
  logic [5:0]        decisions_n;
  logic              axis_n, axis_next, axis_shown;
  logic signed [5:0] est_i_n, est_q_n;
  logic [1:0]        shift_i_n, shift_q_n, turns_i_n, turns_q_n;
  logic              dir_i_n, dir_q_n, moved_i_n, moved_q_n;
  logic              stop_i_n, stop_q_n, fail_n;

  always_comb begin
    phase_n      = phase;
    wait_count_n = wait_count;
    decisions_n  = decisions;
    axis_n       = axis;
    est_i_n      = est_i;
    est_q_n      = est_q;
    shift_i_n    = shift_i;
    shift_q_n    = shift_q;
    dir_i_n      = dir_i;
    dir_q_n      = dir_q;
    moved_i_n    = moved_i;
    moved_q_n    = moved_q;
    turns_i_n    = turns_i;
    turns_q_n    = turns_q;

    case (phase)
      IDLE: begin
        phase_n      = WAIT;
        wait_count_n = 3'd0;
      end

      WAIT: begin
        wait_count_n = wait_count + 3'd1;
        if (wait_count == WAIT_LAST)
          phase_n = PROBE_A;
      end

      PROBE_A: phase_n = PROBE_B;

      PROBE_B: phase_n = DECIDE;

      DECIDE: begin
        decisions_n = decisions + 6'd1;
        if (axis) begin
          est_q_n   = est_moved;
          shift_q_n = shift_moved;
          turns_q_n = turns_moved;
          dir_q_n   = cmp;
          moved_q_n = 1'b1;
        end else begin
          est_i_n   = est_moved;
          shift_i_n = shift_moved;
          turns_i_n = turns_moved;
          dir_i_n   = cmp;
          moved_i_n = 1'b1;
        end
        phase_n = PROBE_A;
      end

      default: phase_n = DONE;
    endcase

    stop_i_n = turns_i_n == 2'd2;
    stop_q_n = turns_q_n == 2'd2;

    // The next axis depends only on whether the other axis has stopped,
    // so DECIDE can already show the next decision's probe A.
    axis_next  = (axis ? stop_i : stop_q) ? axis : !axis;
    axis_shown = (phase == PROBE_B || phase == DECIDE) ? axis_next : axis;

    if (phase == DECIDE) begin
      axis_n = axis_next;
      if ((stop_i_n && stop_q_n) || decisions_n == DECISION_CAP)
        phase_n = DONE;
    end

    fail_n = !(stop_i_n && stop_q_n)
             || est_i_n == TOP || est_i_n == BOTTOM
             || est_q_n == TOP || est_q_n == BOTTOM;
  end

  // ----------------------------------------------------------------------
  // Codes, sign and magnitude
  // ----------------------------------------------------------------------

  function automatic logic [5:0] sign_magnitude(input logic signed [6:0] value);
    logic [4:0] magnitude;
    magnitude      = 5'(value < 0 ? -value : value);
    sign_magnitude = {value < 0, magnitude};
  endfunction

  logic signed [6:0] offset_i_n, offset_q_n;
  logic [5:0]        code_i_n, code_q_n;

  always_comb begin
    offset_i_n = 7'sd0;
    offset_q_n = 7'sd0;
    case (phase_n)
      WAIT, PROBE_A, DECIDE: begin
        if (axis_shown) offset_q_n = -PROBE;
        else            offset_i_n = -PROBE;
      end
      PROBE_B: begin
        if (axis_shown) offset_q_n = PROBE;
        else            offset_i_n = PROBE;
      end
      default: ;
    endcase

    code_i_n = sign_magnitude(7'(est_i_n) + offset_i_n);
    code_q_n = sign_magnitude(7'(est_q_n) + offset_q_n);
  end

  // ----------------------------------------------------------------------
  // Registers
  // ----------------------------------------------------------------------

  logic deciding;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= IDLE;
      wait_count <= 3'd0;
      decisions  <= 6'd0;
      axis       <= 1'b0;
      est_i      <= 6'sd0;
      est_q      <= 6'sd0;
      shift_i    <= 2'd0;
      shift_q    <= 2'd0;
      dir_i      <= 1'b0;
      dir_q      <= 1'b0;
      moved_i    <= 1'b0;
      moved_q    <= 1'b0;
      turns_i    <= 2'd0;
      turns_q    <= 2'd0;
      code_i     <= 6'd0;
      code_q     <= 6'd0;
      det_en     <= 1'b0;
      samp_a     <= 1'b0;
      samp_b     <= 1'b0;
      az         <= 1'b0;
      deciding   <= 1'b0;
      cal_done   <= 1'b0;
      cal_fail   <= 1'b0;
    end else begin
      phase      <= phase_n;
      wait_count <= wait_count_n;
      decisions  <= decisions_n;
      axis       <= axis_n;
      est_i      <= est_i_n;
      est_q      <= est_q_n;
      shift_i    <= shift_i_n;
      shift_q    <= shift_q_n;
      dir_i      <= dir_i_n;
      dir_q      <= dir_q_n;
      moved_i    <= moved_i_n;
      moved_q    <= moved_q_n;
      turns_i    <= turns_i_n;
      turns_q    <= turns_q_n;
      code_i     <= code_i_n;
      code_q     <= code_q_n;
      det_en     <= phase_n != DONE;
      samp_a     <= phase_n == PROBE_A;
      samp_b     <= phase_n == PROBE_B;
      az         <= phase_n == PROBE_B;
      deciding   <= phase_n == DECIDE;
      if (phase != DONE && phase_n == DONE) begin
        cal_done <= 1'b1;
        cal_fail <= fail_n;
      end
    end
  end

  // Latch rises on the falling edge inside DECIDE and falls with the rising
  // edge that ends it; both inputs of the gate are flops, so it cannot glitch.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      latch_half <= 1'b0;
    else
      latch_half <= deciding;
  end

  assign latch = latch_half & deciding;

endmodule
