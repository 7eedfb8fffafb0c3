* GUSTIQ agreement: I-code sweep of the whole modulator on transistors
* ------------------------------------------------------------------------
* agree_sweep.sp   top level, fixed codes stepped, baseband idle
* ------------------------------------------------------------------------
* benches/agree.py fills the @ fields and writes drive.spice with the
* stepped codes. The top level comes from ip/gustiq.spice, so that its
* wiring is what is compared with the model's block runs.

.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/gustiq.spice

.param vcm  = 1.15
.param offi = @OFFI@
.param offq = @OFFQ@

* ------------------------------------------------------------------------
* Modulator, coil and next stage
* ------------------------------------------------------------------------
Xdut   vdd 0 bbip bbin bbqp bbqn loip loin loqp loqn rfp rfn iref
+ ci0 ci1 ci2 ci3 ci4 ci5 cq0 cq1 cq2 cq3 cq4 cq5
+ det_en samp_a samp_b az latch cmp gustiq
Xcoil  rfp rfn vdd coil
* next stage, 50 ohm a side to a decoupled centre
Rloadp rfp tc 50
Rloadn rfn tc 50
Ctc    tc 0 10p
Ccmp   cmp 0 5f

Vdd    vdd 0 {vdd}
Iref   iref 0 20u
Rref   iref 0 10Meg

* ------------------------------------------------------------------------
* Baseband idle at the top bench's offsets, 100 ohm a pin
* ------------------------------------------------------------------------
Vbip   sip 0 {vcm + offi/2}
Vbin   sin 0 {vcm - offi/2}
Vbqp   sqp 0 {vcm + offq/2}
Vbqn   sqn 0 {vcm - offq/2}
Rbip   sip bbip 100
Rbin   sin bbin 100
Rbqp   sqp bbqp 100
Rbqn   sqn bbqn 100

* ------------------------------------------------------------------------
* LO, 2 GHz square, 50 ohm, 40 ps 10-90 %
* ------------------------------------------------------------------------
* The LO starts 187.5 ps into its period, with the positive switches of
* both quads on. Started with every LO input low, as the top bench starts,
* the common sources begin near ground and the carrier took about 30 ns to
* settle, longer than these runs can afford.
Vlip   xlip 0 pulse({vdd} 0 62.5p  50p 50p 200p 500p)
Vlin   xlin 0 pulse(0 {vdd} 62.5p  50p 50p 200p 500p)
Vlqp   xlqp 0 pulse({vdd} 0 187.5p 50p 50p 200p 500p)
Vlqn   xlqn 0 pulse(0 {vdd} 187.5p 50p 50p 200p 500p)
Rlip   xlip loip 50
Rlin   xlin loin 50
Rlqp   xlqp loqp 50
Rlqn   xlqn loqn 50

* ------------------------------------------------------------------------
* Logic inputs through their drive resistance, detector path on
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
Rden   det_en_o det_en 1k
Rsa    samp_a_o samp_a 1k
Rsb    samp_b_o samp_b 1k
Raz    az_o az 1k
Rlat   latch_o latch 1k

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(rfp) v(rfn)
tran @TMAX@ @TSTOP@ 0 @TMAX@
wrdata sweep_out.txt v(rfp) v(rfn)
.endc

.end
