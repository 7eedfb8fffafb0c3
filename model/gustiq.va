// ------------------------------------------------------------------------
// gustiq.va   envelope model of the GUSTIQ carrier calibration loop
// ------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

// Logic inputs are decided smoothly at half the supply, and every state
// (detector, hold capacitors, comparator) is a continuous integrator, so
// the model has no event and OpenVAF computes it correctly.

module gustiq_model(vdd, vss, bip, bin, bqp, bqn,
                    ci0, ci1, ci2, ci3, ci4, ci5, cq0, cq1, cq2, cq3, cq4, cq5,
                    samp_a, samp_b, az, latch, cmp, car_x, car_y, det, hold_a, hold_b);

  inout  vdd, vss;
  input  bip, bin, bqp, bqn;
  input  ci0, ci1, ci2, ci3, ci4, ci5, cq0, cq1, cq2, cq3, cq4, cq5;
  input  samp_a, samp_b, az, latch;
  output cmp, car_x, car_y, det, hold_a, hold_b;
  electrical vdd, vss, bip, bin, bqp, bqn;
  electrical ci0, ci1, ci2, ci3, ci4, ci5, cq0, cq1, cq2, cq3, cq4, cq5;
  electrical samp_a, samp_b, az, latch, cmp, car_x, car_y, det, hold_a, hold_b;

  // ----------------------------------------------------------------------
  // Modulator
  // ----------------------------------------------------------------------
  // carrier phasor per volt of differential baseband, each axis, for a
  // small input and for the full-scale tone
  parameter real gain_i_x    =  0.164;
  parameter real gain_i_y    =  0.0;
  parameter real gain_q_x    =  0.0;
  parameter real gain_q_y    =  0.164;
  parameter real fs_gain_i_x =  0.164;
  parameter real fs_gain_i_y =  0.0;
  parameter real fs_gain_q_x =  0.0;
  parameter real fs_gain_q_y =  0.164;
  parameter real full_scale  =  0.4     from (0:inf);

  // The gains and the leakage move from their small-signal values to
  // those of the full-scale tone with the baseband's squared amplitude,
  // which an SSB tone holds constant.
  parameter real leak_x     = 0.0;
  parameter real leak_y     = 0.0;
  parameter real fs_leak_x  = 0.0;
  parameter real fs_leak_y  = 0.0;

  // ----------------------------------------------------------------------
  // Carrier of each DAC bit, by axis and sign
  // ----------------------------------------------------------------------
  // defaults: 1 LSB (3.6 uA into about 86 ohm, times 2/pi) of carrier on
  // x for I and on y for Q, with the sign of the code
  parameter real dac_i_pos_b0_x =  0.197e-3;
  parameter real dac_i_pos_b0_y =  0.0;
  parameter real dac_i_pos_b1_x =  0.394e-3;
  parameter real dac_i_pos_b1_y =  0.0;
  parameter real dac_i_pos_b2_x =  0.788e-3;
  parameter real dac_i_pos_b2_y =  0.0;
  parameter real dac_i_pos_b3_x =  1.576e-3;
  parameter real dac_i_pos_b3_y =  0.0;
  parameter real dac_i_pos_b4_x =  3.152e-3;
  parameter real dac_i_pos_b4_y =  0.0;
  parameter real dac_i_neg_b0_x = -0.197e-3;
  parameter real dac_i_neg_b0_y =  0.0;
  parameter real dac_i_neg_b1_x = -0.394e-3;
  parameter real dac_i_neg_b1_y =  0.0;
  parameter real dac_i_neg_b2_x = -0.788e-3;
  parameter real dac_i_neg_b2_y =  0.0;
  parameter real dac_i_neg_b3_x = -1.576e-3;
  parameter real dac_i_neg_b3_y =  0.0;
  parameter real dac_i_neg_b4_x = -3.152e-3;
  parameter real dac_i_neg_b4_y =  0.0;
  parameter real dac_i_neg_zero_x = 0.0;
  parameter real dac_i_neg_zero_y = 0.0;

  parameter real dac_q_pos_b0_x =  0.0;
  parameter real dac_q_pos_b0_y =  0.197e-3;
  parameter real dac_q_pos_b1_x =  0.0;
  parameter real dac_q_pos_b1_y =  0.394e-3;
  parameter real dac_q_pos_b2_x =  0.0;
  parameter real dac_q_pos_b2_y =  0.788e-3;
  parameter real dac_q_pos_b3_x =  0.0;
  parameter real dac_q_pos_b3_y =  1.576e-3;
  parameter real dac_q_pos_b4_x =  0.0;
  parameter real dac_q_pos_b4_y =  3.152e-3;
  parameter real dac_q_neg_b0_x =  0.0;
  parameter real dac_q_neg_b0_y = -0.197e-3;
  parameter real dac_q_neg_b1_x =  0.0;
  parameter real dac_q_neg_b1_y = -0.394e-3;
  parameter real dac_q_neg_b2_x =  0.0;
  parameter real dac_q_neg_b2_y = -0.788e-3;
  parameter real dac_q_neg_b3_x =  0.0;
  parameter real dac_q_neg_b3_y = -1.576e-3;
  parameter real dac_q_neg_b4_x =  0.0;
  parameter real dac_q_neg_b4_y = -3.152e-3;
  parameter real dac_q_neg_zero_x = 0.0;
  parameter real dac_q_neg_zero_y = 0.0;

  // ----------------------------------------------------------------------
  // Detector, hold capacitors and comparator
  // ----------------------------------------------------------------------
  // The law starts linear in power with slope -det_span/det_knee and
  // bends over to det_zero - det_span above the knee, the more sharply the
  // larger det_shape, so it is monotonic and bounded at any power.
  parameter real det_zero      = 0.9;
  parameter real det_span      = -29e3;
  parameter real det_knee      = 1.0     from (0:inf);
  parameter real det_shape     = 1.0     from (0:inf);
  parameter real det_tau       = 2e-9    from (0:inf);
  parameter real hold_tau      = 1e-9    from (0:inf);

  // A tracking hold capacitor, hold_ratio times the detector node's own,
  // loads the detector, so hold A first shares charge with it and then
  // settles with the detector's output resistance.
  parameter real hold_ratio    = 0.0     from [0:inf);
  parameter real cmp_threshold = 0.0;

  // -1 where the detector output falls with power and the comparator
  // gives 1 for the lower held voltage, as the transistors do
  parameter real cmp_polarity  = 1.0     from [-1:1];

  // decision widths and comparator speed
  parameter real logic_width   = 20e-3   from (0:inf);
  parameter real cmp_width     = 10e-6   from (0:inf);
  parameter real cmp_tau       = 0.5e-9  from (0:inf);

  // The tracking gates never quite close, so a held node keeps a path to
  // its input this many times weaker; a hold of 10 us drifts by 1e-5.
  parameter real hold_leak     = 1e-9    from (0:1);

  real supply, half;
  real x_i, x_q, swing;
  real bi0, bi1, bi2, bi3, bi4, si;
  real bq0, bq1, bq2, bq3, bq4, sq;
  real di_x, di_y, dq_x, dq_y;
  real c_x, c_y;
  real power, ratio, law;
  real track_a, track_b, clocked, decision;

  analog function real level;
    input v, half, width;
    real v, half, width;
    begin
      level = 0.5 * (1.0 + tanh((v - half) / width));
    end
  endfunction

  analog begin
    supply = V(vdd, vss);
    half   = 0.5 * supply;

    // baseband
    x_i   = V(bip, bin);
    x_q   = V(bqp, bqn);
    swing = (x_i * x_i + x_q * x_q) / (full_scale * full_scale);

    // code bits
    bi0 = level(V(ci0, vss), half, logic_width);
    bi1 = level(V(ci1, vss), half, logic_width);
    bi2 = level(V(ci2, vss), half, logic_width);
    bi3 = level(V(ci3, vss), half, logic_width);
    bi4 = level(V(ci4, vss), half, logic_width);
    si  = level(V(ci5, vss), half, logic_width);
    bq0 = level(V(cq0, vss), half, logic_width);
    bq1 = level(V(cq1, vss), half, logic_width);
    bq2 = level(V(cq2, vss), half, logic_width);
    bq3 = level(V(cq3, vss), half, logic_width);
    bq4 = level(V(cq4, vss), half, logic_width);
    sq  = level(V(cq5, vss), half, logic_width);

    // DAC carrier vectors, bit superposition at each sign
    di_x = (1.0 - si) * (bi0 * dac_i_pos_b0_x + bi1 * dac_i_pos_b1_x + bi2 * dac_i_pos_b2_x
                       + bi3 * dac_i_pos_b3_x + bi4 * dac_i_pos_b4_x)
         + si * (dac_i_neg_zero_x + bi0 * dac_i_neg_b0_x + bi1 * dac_i_neg_b1_x
                 + bi2 * dac_i_neg_b2_x + bi3 * dac_i_neg_b3_x + bi4 * dac_i_neg_b4_x);
    di_y = (1.0 - si) * (bi0 * dac_i_pos_b0_y + bi1 * dac_i_pos_b1_y + bi2 * dac_i_pos_b2_y
                       + bi3 * dac_i_pos_b3_y + bi4 * dac_i_pos_b4_y)
         + si * (dac_i_neg_zero_y + bi0 * dac_i_neg_b0_y + bi1 * dac_i_neg_b1_y
                 + bi2 * dac_i_neg_b2_y + bi3 * dac_i_neg_b3_y + bi4 * dac_i_neg_b4_y);
    dq_x = (1.0 - sq) * (bq0 * dac_q_pos_b0_x + bq1 * dac_q_pos_b1_x + bq2 * dac_q_pos_b2_x
                       + bq3 * dac_q_pos_b3_x + bq4 * dac_q_pos_b4_x)
         + sq * (dac_q_neg_zero_x + bq0 * dac_q_neg_b0_x + bq1 * dac_q_neg_b1_x
                 + bq2 * dac_q_neg_b2_x + bq3 * dac_q_neg_b3_x + bq4 * dac_q_neg_b4_x);
    dq_y = (1.0 - sq) * (bq0 * dac_q_pos_b0_y + bq1 * dac_q_pos_b1_y + bq2 * dac_q_pos_b2_y
                       + bq3 * dac_q_pos_b3_y + bq4 * dac_q_pos_b4_y)
         + sq * (dac_q_neg_zero_y + bq0 * dac_q_neg_b0_y + bq1 * dac_q_neg_b1_y
                 + bq2 * dac_q_neg_b2_y + bq3 * dac_q_neg_b3_y + bq4 * dac_q_neg_b4_y);

    // output phasor at the LO
    c_x = leak_x + (fs_leak_x - leak_x) * swing + di_x + dq_x
        + (gain_i_x + (fs_gain_i_x - gain_i_x) * swing) * x_i + (gain_q_x + (fs_gain_q_x - gain_q_x) * swing) * x_q;
    c_y = leak_y + (fs_leak_y - leak_y) * swing + di_y + dq_y
        + (gain_i_y + (fs_gain_i_y - gain_i_y) * swing) * x_i + (gain_q_y + (fs_gain_q_y - gain_q_y) * swing) * x_q;
    V(car_x, vss) <+ c_x;
    V(car_y, vss) <+ c_y;

    // detector, first-order low-pass loaded by a tracking hold
    power = c_x * c_x + c_y * c_y;
    ratio = power / det_knee;
    law   = det_zero - det_span * ratio / pow(1.0 + pow(ratio, det_shape), 1.0 / det_shape);
    track_a = level(V(samp_a, vss), half, logic_width) + hold_leak;
    track_b = level(V(samp_b, vss), half, logic_width) + hold_leak;
    I(det, vss) <+ V(det, vss) - law + det_tau * ddt(V(det, vss))
                   + hold_ratio * det_tau / hold_tau * (track_a * (V(det, vss) - V(hold_a, vss))
                                                        + track_b * (V(det, vss) - V(hold_b, vss)));

    // track and hold
    I(hold_a, vss) <+ hold_tau * ddt(V(hold_a, vss)) - track_a * (V(det, vss) - V(hold_a, vss));
    I(hold_b, vss) <+ hold_tau * ddt(V(hold_b, vss)) - track_b * (V(det, vss) - V(hold_b, vss));

    // comparator, follows while latch is high and holds otherwise
    clocked  = level(V(latch, vss), half, logic_width) + hold_leak;
    decision = supply * level(cmp_polarity * (V(hold_a, vss) - V(hold_b, vss) - cmp_threshold), 0.0, cmp_width);
    I(cmp, vss) <+ cmp_tau * ddt(V(cmp, vss)) - clocked * (decision - V(cmp, vss));
  end

endmodule
