* GUSTIQ agreement: I-code sweep of the compiled envelope model
* ------------------------------------------------------------------------
* model_sweep.sp   envelope model, fixed codes stepped, baseband offsets
* ------------------------------------------------------------------------
* benches/agree.py fills the @ fields and writes drive.spice with the
* codes of the transistor sweep and model_card.spice with the parameters.

.param vdd  = @VDD@
.param offi = @OFFI@
.param offq = @OFFQ@

Nmodel vdd 0 bip bin bqp bqn ci0 ci1 ci2 ci3 ci4 ci5 cq0 cq1 cq2 cq3 cq4 cq5
+ samp_a samp_b az latch cmp car_x car_y det hold_a hold_b envelope
.include model_card.spice

Vdd    vdd 0 {vdd}
Ccmp   cmp 0 5f

* ------------------------------------------------------------------------
* Baseband idle at the top bench's offsets
* ------------------------------------------------------------------------
Vbip   bip 0 {offi/2}
Vbin   bin 0 {-offi/2}
Vbqp   bqp 0 {offq/2}
Vbqn   bqn 0 {-offq/2}

* ------------------------------------------------------------------------
* Logic inputs through their drive resistance
* ------------------------------------------------------------------------
.include drive.spice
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

.control
pre_osdi @OSDI@
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(car_x) v(car_y)
tran 50p @TSTOP@ 0 0.5n
wrdata sweep_model_out.txt v(car_x) v(car_y)
.endc

.end
