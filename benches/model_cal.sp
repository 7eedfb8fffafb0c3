* GUSTIQ model calibration: gustiq_cal against the envelope model
* ------------------------------------------------------------------------
* model_cal.sp   gustiq_cal in Icarus, envelope model in Verilog-A
* ------------------------------------------------------------------------
* benches/model.py fills the @ fields: the supply, the Icarus image, the
* baseband offsets and one period of the full-scale tone, and writes the
* model card with the fitted parameters.

.param vdd  = @VDD@
.param trst = 110n
.param offi = @OFFI@
.param offq = @OFFQ@

Nmodel vdd 0 bip bin bqp bqn ci0 ci1 ci2 ci3 ci4 ci5 cq0 cq1 cq2 cq3 cq4 cq5
+ samp_a samp_b az latch cmp car_x car_y det hold_a hold_b envelope
.include model_card.spice

Vdd    vdd 0 {vdd}

* ------------------------------------------------------------------------
* Calibration clock and reset
* ------------------------------------------------------------------------
Vclk   clk 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
Vrst   rst_n 0 pwl(0 0 {trst} 0 {trst+100p} {vdd})

* ------------------------------------------------------------------------
* Baseband
* ------------------------------------------------------------------------
* The offsets hold throughout. The SSB tone starts about 7 ns after
* cal_done rises, once the gate has crossed half the supply, so that the
* idle carrier at the returned codes can be read first. The tone's corners
* are breakpoints, so the carrier nodes are exact between them.
Vtonei tone_i 0 pwl(@TONEI@) r=0
Vtoneq tone_q 0 pwl(@TONEQ@) r=0
Rgate  done_o gate 1k
Cgate  gate 0 10p
Bbip   bip 0 V = (offi + v(tone_i) * u(v(gate) - vdd/2)) / 2
Bbin   bin 0 V = -(offi + v(tone_i) * u(v(gate) - vdd/2)) / 2
Bbqp   bqp 0 V = (offq + v(tone_q) * u(v(gate) - vdd/2)) / 2
Bbqn   bqn 0 V = -(offq + v(tone_q) * u(v(gate) - vdd/2)) / 2

* ------------------------------------------------------------------------
* Calibration logic in Icarus
* ------------------------------------------------------------------------
* port lists run from the vector's top bit down
acal_in  [cmp rst_n clk] [d_cmp d_rst_n d_clk] cal_in
acal     [d_cmp d_rst_n d_clk]
+        [d_fail d_done d_latch d_az d_samp_b d_samp_a d_det_en
+         d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_i5 d_i4 d_i3 d_i2 d_i1 d_i0] cal_logic
acal_out [d_fail d_done d_latch d_az d_samp_b d_samp_a d_det_en
+         d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_i5 d_i4 d_i3 d_i2 d_i1 d_i0]
+        [fail_o done_o latch_o az_o samp_b_o samp_a_o det_en_o
+         cq5_o cq4_o cq3_o cq2_o cq1_o cq0_o
+         ci5_o ci4_o ci3_o ci2_o ci1_o ci0_o] cal_out
.model cal_in    adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model cal_logic d_cosim(simulation="ivlng" sim_args=["@VVP@"] delay=10p)
.model cal_out   dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* logic outputs through their drive resistance
Rci0   ci0_o ci0 1k
Rci1   ci1_o ci1 1k
Rci2   ci2_o ci2 1k
Rci3   ci3_o ci3 1k
Rci4   ci4_o ci4 1k
Rci5   ci5_o ci5 1k
Rcq0   cq0_o cq0 1k
Rcq1   cq1_o cq1 1k
Rcq2   cq2_o cq2 1k
Rcq3   cq3_o cq3 1k
Rcq4   cq4_o cq4 1k
Rcq5   cq5_o cq5 1k
Rsa    samp_a_o samp_a 1k
Rsb    samp_b_o samp_b 1k
Raz    az_o az 1k
Rlat   latch_o latch 1k
Ccmp   cmp 0 5f

.control
pre_osdi @OSDI@
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(clk) v(done_o) v(fail_o) v(latch_o) v(car_x) v(car_y)
+ v(ci0_o) v(ci1_o) v(ci2_o) v(ci3_o) v(ci4_o) v(ci5_o)
+ v(cq0_o) v(cq1_o) v(cq2_o) v(cq3_o) v(cq4_o) v(cq5_o)

* calibrate, then one period of the tone from 20 ns after cal_done
stop when v(done_o) > 0.9
tran 1n 12u 0 1n
let tdone = time[length(time) - 1]
let tend  = tdone + 125n
set tend_text = "$&tend"
delete all
stop when time > $tend_text
resume
echo "tdone = $&tdone"
wrdata cal_out.txt v(clk) v(done_o) v(fail_o) v(latch_o) v(car_x) v(car_y)
+ v(ci0_o) v(ci1_o) v(ci2_o) v(ci3_o) v(ci4_o) v(ci5_o)
+ v(cq0_o) v(cq1_o) v(cq2_o) v(cq3_o) v(cq4_o) v(cq5_o)
.endc

.end
