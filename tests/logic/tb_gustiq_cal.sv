// ------------------------------------------------------------------------
// tb_gustiq_cal.sv   calibration search against a behavioural comparator
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_gustiq_cal;

  localparam real PERIOD      = 50.0;
  localparam int  TIMEOUT     = 1024;
  localparam int  HOLD_CLOCKS = 64;
  localparam int  FIRST_PROBE = 9;
  localparam real CMP_DELAY   = 5.0;
  localparam int  MAX_REPORTS = 10;

  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
  logic        cmp   = 1'bx;
  logic [18:0] dout;

  // through the d_cosim wrapper, so that its bit map is checked as well
  gustiq_cal_cosim dut (
    .din  ({cmp, rst_n, clk}),
    .dout (dout)
  );

  wire [5:0] code_i   = dout[5:0];
  wire [5:0] code_q   = dout[11:6];
  wire       det_en   = dout[12];
  wire       samp_a   = dout[13];
  wire       samp_b   = dout[14];
  wire       az       = dout[15];
  wire       latch    = dout[16];
  wire       cal_done = dout[17];
  wire       cal_fail = dout[18];

  always #(PERIOD / 2) clk = !clk;

  // ----------------------------------------------------------------------
  // Case
  // ----------------------------------------------------------------------

  string mode;
  real   opt_i, opt_q, offset_lsb, threshold;

  initial begin
    if (!$value$plusargs("mode=%s", mode)) mode = "";
    if (!$value$plusargs("oi=%f", opt_i)) opt_i = 0.0;
    if (!$value$plusargs("oq=%f", opt_q)) opt_q = 0.0;
    if (!$value$plusargs("offset=%f", offset_lsb)) offset_lsb = 0.0;
    threshold = 4.0 * 7.0 * offset_lsb;
    if (mode != "quad" && mode != "chase" && mode != "stuck0" && mode != "stuck1") begin
      $display("error: unknown mode '%s'", mode);
      $finish;
    end
    if (mode == "stuck0") cmp = 1'b0;
    if (mode == "stuck1") cmp = 1'b1;
  end

  // ----------------------------------------------------------------------
  // Helpers
  // ----------------------------------------------------------------------

  int errors = 0;

  task automatic report(input int clock, input string text);
    errors++;
    if (errors <= MAX_REPORTS)
      $display("error: clock %0d: %s", clock, text);
  endtask

  function automatic int signed_code(input logic [5:0] code);
    return code[5] ? -int'(code[4:0]) : int'(code[4:0]);
  endfunction

  function automatic real power(input int ci, input int cq);
    return (ci - opt_i) ** 2 + (cq - opt_q) ** 2;
  endfunction

  // ----------------------------------------------------------------------
  // Behavioural detector and comparator
  // ----------------------------------------------------------------------

  // The held samples take the codes in the middle of c1 and c2, where
  // the registered codes are settled.
  int a_i, a_q, b_i, b_q;

  always @(negedge clk) begin
    if (samp_a) begin
      a_i = signed_code(code_i);
      a_q = signed_code(code_q);
    end
    if (samp_b) begin
      b_i = signed_code(code_i);
      b_q = signed_code(code_q);
    end
  end

  // In chase mode the optimum of the decided axis jumps to the far side
  // whenever the estimate reaches the clamp, so the search never settles
  // and only the decision cap can end it.
  int decisions = 0;
  bit decision;

  always @(posedge latch) begin
    decisions++;
    if (mode == "chase") begin
      if (a_i != b_i) begin
        if ((a_i + b_i) / 2 ==  24 && opt_i > 0) opt_i = -40.0;
        if ((a_i + b_i) / 2 == -24 && opt_i < 0) opt_i =  40.0;
      end else begin
        if ((a_q + b_q) / 2 ==  24 && opt_q > 0) opt_q = -40.0;
        if ((a_q + b_q) / 2 == -24 && opt_q < 0) opt_q =  40.0;
      end
    end
    if (mode == "quad" || mode == "chase") begin
      decision = power(a_i, a_q) - power(b_i, b_q) > threshold;
      cmp = 1'bx;
      #(CMP_DELAY) cmp = decision;
    end
  end

  // ----------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------

  task automatic expect_bit(input int clock, input string name,
                            input logic value, input logic wanted);
    if (value !== wanted)
      report(clock, $sformatf("%s = %b, expected %b", name, value, wanted));
  endtask

  task automatic check_known(input int clock);
    if ($isunknown(dout))
      report(clock, $sformatf("output unknown %b", dout));
    if (code_i === 6'b100000 || code_q === 6'b100000)
      report(clock, "negative zero code");
  endtask

  // Rising edges are counted from the first one after release, where
  // det_en rises; settle is the count at the edge that raises cal_done
  // less one, so the cap of 60 decisions reads 8 + 60 * 3 = 188.
  int         clock;
  int         settle = -1;
  int         hold   = 0;
  int         phase;
  logic [5:0] done_i, done_q;
  logic       done_fail;

  initial begin
    #(2 * PERIOD);
    @(negedge clk);
    rst_n = 1'b1;

    for (clock = 1; clock <= TIMEOUT && hold < HOLD_CLOCKS; clock++) begin
      @(posedge clk);
      #1;
      check_known(clock);
      expect_bit(clock, "latch", latch, 1'b0);

      if (settle < 0 && cal_done === 1'b1) begin
        settle    = clock - 1;
        done_i    = code_i;
        done_q    = code_q;
        done_fail = cal_fail;
      end

      if (settle >= 0) begin
        hold++;
        expect_bit(clock, "cal_done", cal_done, 1'b1);
        expect_bit(clock, "det_en", det_en, 1'b0);
        expect_bit(clock, "samp_a", samp_a, 1'b0);
        expect_bit(clock, "samp_b", samp_b, 1'b0);
        expect_bit(clock, "az", az, 1'b0);
        if (code_i !== done_i || code_q !== done_q || cal_fail !== done_fail)
          report(clock, "result changed after cal_done");
        continue;
      end

      expect_bit(clock, "cal_fail", cal_fail, 1'b0);
      expect_bit(clock, "det_en", det_en, 1'b1);

      if (clock < FIRST_PROBE) begin
        expect_bit(clock, "samp_a", samp_a, 1'b0);
        expect_bit(clock, "samp_b", samp_b, 1'b0);
        expect_bit(clock, "az", az, 1'b0);
        if (signed_code(code_i) != -7 || signed_code(code_q) != 0)
          report(clock, $sformatf("wait codes %0d %0d, expected -7 0",
                                  signed_code(code_i), signed_code(code_q)));
        @(negedge clk);
        #1;
        expect_bit(clock, "latch", latch, 1'b0);
        continue;
      end

      phase = (clock - FIRST_PROBE) % 3;
      expect_bit(clock, "samp_a", samp_a, phase == 0);
      expect_bit(clock, "samp_b", samp_b, phase == 1);
      expect_bit(clock, "az", az, phase == 1);

      @(negedge clk);
      #1;
      expect_bit(clock, "latch (mid clock)", latch, phase == 2);
      if (phase == 1) begin
        if (!((b_i - a_i == 14 && b_q == a_q) || (b_q - a_q == 14 && b_i == a_i)))
          report(clock, $sformatf("probe pair A %0d %0d, B %0d %0d",
                                  a_i, a_q, b_i, b_q));
        if (decisions == 0 && a_i == b_i)
          report(clock, "first decision not on I");
      end
    end

    $display("result done=%0d settle=%0d decisions=%0d fail=%0d est_i=%0d est_q=%0d errors=%0d",
             settle >= 0, settle, decisions, done_fail,
             signed_code(done_i), signed_code(done_q), errors);
    $finish;
  end

endmodule
