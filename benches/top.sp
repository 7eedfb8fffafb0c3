* GUSTIQ top bench: power-up calibration, then transmission
* ------------------------------------------------------------------------
* top.sp   calibration against a baseband offset, then SSB
* ------------------------------------------------------------------------

.include ip/mixcore.spice
.include ip/gustiq.spice

* The default reltol of 1e-3 is kept. The tx bench at tt gave the same
* carrier within 0.01 dB at 1e-4, which runs twice as long. KLU gave the
* same output as Sparse to 1e-10 on a 100 ns slice at ss_cold and ran
* 1.12 times as fast.
* ngspice cuts trtol from 7 to 1 wherever XSPICE devices are present,
* which held the step near 4 ps. The sign-off configuration sets xtrtol to
* 7, the value of every deck without the logic, and the maximum step is
* 10 ps, which left the trimmed carrier of the reltol study within 0.3 dB.
.options klu

.param fbb   = 10e6
.param amp   = 0.2
.param vcm   = 1.15
.param trst  = 110n

* offsets of about +6 LSB on I and -18 LSB on Q (1 LSB near 1.22 mV),
* so the Q search needs bit 4 of its code
.param offi  = 7.3m
.param offq  = -22m

* ------------------------------------------------------------------------
* Modulator, coil and next stage
* ------------------------------------------------------------------------
Xdut   vdd 0 bbip bbin bbqp bbqn loip loin loqp loqn rfp rfn iref
+ ci0 ci1 ci2 ci3 ci4 ci5 cq0 cq1 cq2 cq3 cq4 cq5
+ det_en samp_a samp_b az latch cmp gustiq
Xcoil  rfp rfn vdd coil
* next stage, 50 ohm a side to a decoupled centre, so that it loads the
* common mode as a terminated input does
Rloadp rfp tc 50
Rloadn rfn tc 50
Ctc    tc 0 10p

Vdd    vdd 0 {vdd}
Iref   iref 0 20u
Rref   iref 0 10Meg

* ------------------------------------------------------------------------
* Baseband, 100 ohm a pin
* ------------------------------------------------------------------------
* The DC offsets stand for the leakage to be trimmed. The tone starts once
* cal_done is high, as a transmitter sends only after calibration.
Bbip   sip 0 V = vcm + offi/2 + amp*cos(2*pi*fbb*time)*v(tone)/vdd
Bbin   sin 0 V = vcm - offi/2 - amp*cos(2*pi*fbb*time)*v(tone)/vdd
Bbqp   sqp 0 V = vcm + offq/2 - amp*sin(2*pi*fbb*time)*v(tone)/vdd
Bbqn   sqn 0 V = vcm - offq/2 + amp*sin(2*pi*fbb*time)*v(tone)/vdd

* the tone rises over about 10 ns, since a step stalls the solver
Rtone  done_o tone 1k
Ctone  tone 0 10p
Rbip   sip bbip 100
Rbin   sin bbin 100
Rbqp   sqp bbqp 100
Rbqn   sqn bbqn 100

* ------------------------------------------------------------------------
* LO, 2 GHz square, 50 ohm, 40 ps 10-90 %
* ------------------------------------------------------------------------
Vlip   xlip 0 pulse(0 {vdd} 0    50p 50p 200p 500p)
Vlin   xlin 0 pulse(0 {vdd} 250p 50p 50p 200p 500p)
Vlqp   xlqp 0 pulse(0 {vdd} 125p 50p 50p 200p 500p)
Vlqn   xlqn 0 pulse(0 {vdd} 375p 50p 50p 200p 500p)
Rlip   xlip loip 50
Rlin   xlin loin 50
Rlqp   xlqp loqp 50
Rlqn   xlqn loqn 50

* ------------------------------------------------------------------------
* Calibration clock and reset
* ------------------------------------------------------------------------
Vclk   clk 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
Vrst   rst_n 0 pwl(0 0 {trst} 0 {trst+100p} {vdd})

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
.model cal_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/gustiq_cal_cosim.vvp"] delay=10p)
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
Rden   det_en_o det_en 1k
Rsa    samp_a_o samp_a 1k
Rsb    samp_b_o samp_b 1k
Raz    az_o az 1k
Rlat   latch_o latch 1k

.control
save v(rfp) v(rfn) v(done_o) v(fail_o) v(det_en_o)
+ v(ci0_o) v(ci1_o) v(ci2_o) v(ci3_o) v(ci4_o) v(ci5_o)
+ v(cq0_o) v(cq1_o) v(cq2_o) v(cq3_o) v(cq4_o) v(cq5_o)

* calibrate, stopping when cal_done rises
stop when v(done_o) > 0.9
tran 5p 12u 0 10p
let tdone = time[length(time) - 1]
let last  = length(time) - 1
if v(done_o)[last] lt 0.9
  echo "top: cal_done never rose"
  quit 1
end

* clocks from the first rising edge after reset release to the one
* that raised cal_done
let settle = floor((tdone - 150n) / 50n + 0.5)
echo "settle_clocks = $&settle"
* transmit: 100 ns to settle, then one baseband period. The carrier over
* that period was within 0.03 dB of the one over the two periods after the
* same 100 ns, at every corner of the CI run of revision 7271b5b.
let tend = tdone + 200n
set tend_text = "$&tend"
delete all
stop when time > $tend_text
resume

* returned codes, sign and magnitude, read once they have settled
let last   = length(time) - 1
let mag_i  = (v(ci0_o)[last] gt 0.9) + 2 * (v(ci1_o)[last] gt 0.9) + 4 * (v(ci2_o)[last] gt 0.9) + 8 * (v(ci3_o)[last] gt 0.9) + 16 * (v(ci4_o)[last] gt 0.9)
let mag_q  = (v(cq0_o)[last] gt 0.9) + 2 * (v(cq1_o)[last] gt 0.9) + 4 * (v(cq2_o)[last] gt 0.9) + 8 * (v(cq3_o)[last] gt 0.9) + 16 * (v(cq4_o)[last] gt 0.9)
let code_i = mag_i * (1 - 2 * (v(ci5_o)[last] gt 0.9))
let code_q = mag_q * (1 - 2 * (v(cq5_o)[last] gt 0.9))
echo "code_i = $&code_i"
echo "code_q = $&code_q"
let fail = v(fail_o)[last] gt 0.9
echo "cal_fail = $&fail"

* The run was stopped early, so linearize would pad to the original stop
* time. The raw points go out and the spectrum script resamples them.
let vout = v(rfp) - v(rfn)
wrdata top_out.txt vout
.endc

.end
