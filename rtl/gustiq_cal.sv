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
  localparam logic [2:0] LATCH   = 3'd4;
  localparam logic [2:0] DONE    = 3'd5;

  // ----------------------------------------------------------------------
  // State
  // ----------------------------------------------------------------------

  logic [2:0] phase;
  logic [2:0] wait_count;
  logic [5:0] decisions;
  logic       axis;           // probed axis, 0 = I, 1 = Q
  logic       pending;        // a decision is latched in this clock
  logic       latch_axis;

  // per axis: estimate, step as a shift of 8 LSB, last direction,
  // whether it has moved yet, and whether it has stopped
  logic signed [5:0] est_i, est_q;
  logic [1:0]        shift_i, shift_q;
  logic              dir_i, dir_q;
  logic              moved_i, moved_q;
  logic              stop_i, stop_q;

  // ----------------------------------------------------------------------
  // Decision on the latched axis
  // ----------------------------------------------------------------------

  // Where the search rule is silent: the first move of an axis is never a
  // reversal. A reversal stops the axis only when the step was already
  // 1 LSB before it, so the one that halves 2 LSB to 1 LSB does not.
  // The clamp test uses the step before halving, and a reversing move is
  // made with the halved step. A 60th decision that stops the last axis is
  // a normal end, not the cap.
  // The optimum lies between the estimate of the stopping decision and the
  // one it points to. The axis stops on whichever is nearer zero, so that
  // an optimum inside the clamp does not end as a code at the clamp.

  logic signed [5:0] est_now;
  logic [1:0]        shift_now;
  logic              dir_now, moved_now;

  logic signed [6:0] step_old, step_new, target_old, target_new;
  logic              turned, blocked, reversal, at_one;
  logic signed [5:0] est_target, est_moved;
  logic [1:0]        shift_moved;
  logic              stop_moved, outward;

  always_comb begin
    est_now   = latch_axis ? est_q   : est_i;
    shift_now = latch_axis ? shift_q : shift_i;
    dir_now   = latch_axis ? dir_q   : dir_i;
    moved_now = latch_axis ? moved_q : moved_i;

    step_old   = 7'sd8 >>> shift_now;
    target_old = cmp ? est_now + step_old : est_now - step_old;
    blocked    = target_old > LIMIT || target_old < -LIMIT;
    turned     = moved_now && (cmp != dir_now);
    reversal   = turned || blocked;
    at_one     = shift_now == 2'd3;

    shift_moved = (reversal && !at_one) ? shift_now + 2'd1 : shift_now;
    stop_moved  = reversal && at_one;

    step_new   = 7'sd8 >>> shift_moved;
    target_new = cmp ? est_now + step_new : est_now - step_new;
    if (target_new > LIMIT)
      est_target = TOP;
    else if (target_new < -LIMIT)
      est_target = BOTTOM;
    else
      est_target = 6'(target_new);

    outward   = (est_target < 0 ? -7'(est_target) : 7'(est_target))
                > (est_now < 0 ? -7'(est_now) : 7'(est_now));
    est_moved = (stop_moved && outward) ? est_now : est_target;
  end

  // ----------------------------------------------------------------------
  // Next state
  // ----------------------------------------------------------------------

  // While both axes run, the latch clock of one axis is the probe A clock
  // of the other. Once one axis has stopped, the next probe needs this
  // decision's cmp, so an idle clock carries the latch alone.

  logic [2:0]        phase_n;
  logic [2:0]        wait_count_n;
  logic [5:0]        decisions_n;
  logic              axis_n, pending_n, latch_axis_n;
  logic signed [5:0] est_i_n, est_q_n;
  logic [1:0]        shift_i_n, shift_q_n;
  logic              dir_i_n, dir_q_n, moved_i_n, moved_q_n;
  logic              stop_i_n, stop_q_n, fail_n;

  always_comb begin
    phase_n      = phase;
    wait_count_n = wait_count;
    decisions_n  = decisions;
    axis_n       = axis;
    pending_n    = 1'b0;
    latch_axis_n = latch_axis;
    est_i_n      = est_i;
    est_q_n      = est_q;
    shift_i_n    = shift_i;
    shift_q_n    = shift_q;
    dir_i_n      = dir_i;
    dir_q_n      = dir_q;
    moved_i_n    = moved_i;
    moved_q_n    = moved_q;
    stop_i_n     = stop_i;
    stop_q_n     = stop_q;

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

      PROBE_B: begin
        pending_n    = 1'b1;
        latch_axis_n = axis;
        if (axis ? stop_i : stop_q) begin
          phase_n = LATCH;
        end else begin
          phase_n = PROBE_A;
          axis_n  = !axis;
        end
      end

      LATCH: phase_n = PROBE_A;

      default: phase_n = DONE;
    endcase

    if (pending) begin
      decisions_n = decisions + 6'd1;
      if (latch_axis) begin
        est_q_n   = est_moved;
        shift_q_n = shift_moved;
        stop_q_n  = stop_moved;
        dir_q_n   = cmp;
        moved_q_n = 1'b1;
      end else begin
        est_i_n   = est_moved;
        shift_i_n = shift_moved;
        stop_i_n  = stop_moved;
        dir_i_n   = cmp;
        moved_i_n = 1'b1;
      end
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

  // A decision latched during the other axis's probe A clock is taken at
  // the edge into that axis's probe B. The latched axis keeps showing its
  // old estimate until its own next probe, so that both probes of a pair
  // see the same code on the other axis.
  logic signed [6:0] offset_i_n, offset_q_n;
  logic signed [5:0] shown_i_n, shown_q_n;
  logic [5:0]        code_i_n, code_q_n;

  always_comb begin
    offset_i_n = 7'sd0;
    offset_q_n = 7'sd0;
    shown_i_n  = est_i_n;
    shown_q_n  = est_q_n;
    if (phase_n != DONE) begin
      if (axis_n) shown_i_n = est_i;
      else        shown_q_n = est_q;
    end

    case (phase_n)
      WAIT, PROBE_A: begin
        if (axis_n) offset_q_n = -PROBE;
        else        offset_i_n = -PROBE;
      end
      PROBE_B: begin
        if (axis_n) offset_q_n = PROBE;
        else        offset_i_n = PROBE;
      end
      default: ;
    endcase

    code_i_n = sign_magnitude(7'(shown_i_n) + offset_i_n);
    code_q_n = sign_magnitude(7'(shown_q_n) + offset_q_n);

    // idle latch clock keeps the probe B codes
    if (phase_n == LATCH) begin
      code_i_n = code_i;
      code_q_n = code_q;
    end
  end

  // ----------------------------------------------------------------------
  // Registers
  // ----------------------------------------------------------------------

  logic probing_a, latching;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= IDLE;
      wait_count <= 3'd0;
      decisions  <= 6'd0;
      axis       <= 1'b0;
      pending    <= 1'b0;
      latch_axis <= 1'b0;
      est_i      <= 6'sd0;
      est_q      <= 6'sd0;
      shift_i    <= 2'd0;
      shift_q    <= 2'd0;
      dir_i      <= 1'b0;
      dir_q      <= 1'b0;
      moved_i    <= 1'b0;
      moved_q    <= 1'b0;
      stop_i     <= 1'b0;
      stop_q     <= 1'b0;
      code_i     <= 6'd0;
      code_q     <= 6'd0;
      det_en     <= 1'b0;
      samp_b     <= 1'b0;
      probing_a  <= 1'b0;
      latching   <= 1'b0;
      cal_done   <= 1'b0;
      cal_fail   <= 1'b0;
    end else begin
      phase      <= phase_n;
      wait_count <= wait_count_n;
      decisions  <= decisions_n;
      axis       <= axis_n;
      pending    <= pending_n;
      latch_axis <= latch_axis_n;
      est_i      <= est_i_n;
      est_q      <= est_q_n;
      shift_i    <= shift_i_n;
      shift_q    <= shift_q_n;
      dir_i      <= dir_i_n;
      dir_q      <= dir_q_n;
      moved_i    <= moved_i_n;
      moved_q    <= moved_q_n;
      stop_i     <= stop_i_n;
      stop_q     <= stop_q_n;
      code_i     <= code_i_n;
      code_q     <= code_q_n;
      det_en     <= phase_n != DONE;
      samp_b     <= phase_n == PROBE_B;
      probing_a  <= phase_n == PROBE_A;
      latching   <= pending_n;
      if (phase != DONE && phase_n == DONE) begin
        cal_done <= 1'b1;
        cal_fail <= fail_n;
      end
    end
  end

  // ----------------------------------------------------------------------
  // Half-clock strobes
  // ----------------------------------------------------------------------

  // Each strobe gates a rising-edge flop with a copy taken at the falling
  // edge. The two never change together, so the gate cannot glitch. The
  // scheme needs at least one clock between strobes of one kind, which
  // holds because probe B clocks never follow each other.
  logic probing_a_late, latching_late, samp_b_late;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      probing_a_late <= 1'b0;
      latching_late  <= 1'b0;
      samp_b_late    <= 1'b0;
    end else begin
      probing_a_late <= probing_a;
      latching_late  <= latching;
      samp_b_late    <= samp_b;
    end
  end

  assign samp_a = probing_a & probing_a_late;
  assign latch  = latching & !latching_late;
  assign az     = samp_b & !samp_b_late;

endmodule
