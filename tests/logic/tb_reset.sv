// ------------------------------------------------------------------------
// tb_reset.sv   unknown and non-zero outputs around reset
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_reset;

  localparam real PERIOD = 50.0;

  logic       clk   = 1'b0;
  logic       rst_n = 1'bx;
  logic       cmp   = 1'bx;
  logic [5:0] code_i, code_q;
  logic       det_en, samp_a, samp_b, az, latch, cal_done, cal_fail;

  gustiq_cal dut (
    .clk(clk), .rst_n(rst_n), .cmp(cmp),
    .code_i(code_i), .code_q(code_q),
    .det_en(det_en), .samp_a(samp_a), .samp_b(samp_b), .az(az),
    .latch(latch), .cal_done(cal_done), .cal_fail(cal_fail)
  );

  // clock held until the first reset has been checked
  bit running = 0;
  always #(PERIOD / 2) if (running) clk = !clk;

  // comparator stays unknown until the first decision is latched
  always @(posedge latch) cmp = $random;

  // Icarus misreads $isunknown on a concatenation, so the outputs are
  // gathered in a vector first.
  logic [18:0] outputs;
  assign outputs = {code_i, code_q, det_en, samp_a, samp_b, az, latch,
                    cal_done, cal_fail};

  int unknowns = 0;
  int nonzero  = 0;

  task automatic check(input bit in_reset);
    for (int bit_index = 0; bit_index < $bits(outputs); bit_index++) begin
      if ($isunknown(outputs[bit_index])) unknowns++;
      else if (in_reset && outputs[bit_index]) nonzero++;
    end
  endtask

  // check at the quarter points of each clock, away from its edges
  task automatic watch(input int clocks, input bit in_reset);
    repeat (2 * clocks) begin
      #(PERIOD / 4) check(in_reset);
      #(PERIOD / 4);
    end
  endtask

  initial begin
    // reset without a clock
    #1 rst_n = 1'b0;
    #1 check(1);

    // reset with the clock running
    running = 1;
    watch(8, 1);

    // release, wait and first decisions
    @(negedge clk);
    rst_n = 1'b1;
    watch(20, 0);

    // reset again between edges, in the middle of the search
    #(PERIOD / 5) rst_n = 1'b0;
    #1 check(1);
    watch(4, 1);
    @(negedge clk);
    rst_n = 1'b1;
    watch(40, 0);

    $display("reset_unknowns = %0d", unknowns);
    $display("reset_nonzero = %0d", nonzero);
    $finish;
  end

endmodule
