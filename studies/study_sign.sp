* GUSTIQ sign study: carrier of DAC code +0 against -0
* ------------------------------------------------------------------------
* study_sign.sp   fixed-code carrier at idle, both axes
* ------------------------------------------------------------------------
* Run by make study-sign, which writes header.spice with the corner's
* models, temperature, supply and the blocks.

.include header.spice

.param vcm   = 1.15
.param signi = 0
.param stepi = 0
.param signq = 0
.param stepq = 0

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
Ccmp   cmp 0 5f

Vdd    vdd 0 {vdd}
Iref   iref 0 20u
Rref   iref 0 10Meg

* ------------------------------------------------------------------------
* Baseband idle at its common mode, 100 ohm a pin
* ------------------------------------------------------------------------
Vbb    sbb 0 {vcm}
Rbip   sbb bbip 100
Rbin   sbb bbin 100
Rbqp   sbb bbqp 100
Rbqn   sbb bbqn 100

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
* Logic inputs, detector path off
* ------------------------------------------------------------------------
* Bit 2 is the 4 LSB step and bit 5 the sign of each axis.
Vlow   low 0 0
Vci2   ci2_s 0 {vdd * stepi}
Vci5   ci5_s 0 {vdd * signi}
Vcq2   cq2_s 0 {vdd * stepq}
Vcq5   cq5_s 0 {vdd * signq}
Rci0   ci0 low 1k
Rci1   ci1 low 1k
Rci2   ci2 ci2_s 1k
Rci3   ci3 low 1k
Rci4   ci4 low 1k
Rci5   ci5 ci5_s 1k
Rcq0   cq0 low 1k
Rcq1   cq1 low 1k
Rcq2   cq2 cq2_s 1k
Rcq3   cq3 low 1k
Rcq4   cq4 low 1k
Rcq5   cq5 cq5_s 1k
Rden   det_en low 1k
Rsa    samp_a low 1k
Rsb    samp_b low 1k
Raz    az low 1k
Rlat   latch low 1k

.options klu

.control
save v(rfp) v(rfn)

* both codes +0
tran 5p 30n 20n 5p
linearize v(rfp) v(rfn)
let vout = v(rfp) - v(rfn)
wrdata sign_zero.txt vout

* I code -0
alterparam signi = 1
reset
tran 5p 30n 20n 5p
linearize v(rfp) v(rfn)
let vout = v(rfp) - v(rfn)
wrdata sign_i_minus.txt vout

* I code +4
alterparam signi = 0
alterparam stepi = 1
reset
tran 5p 30n 20n 5p
linearize v(rfp) v(rfn)
let vout = v(rfp) - v(rfn)
wrdata sign_i_step.txt vout

* Q code -0
alterparam stepi = 0
alterparam signq = 1
reset
tran 5p 30n 20n 5p
linearize v(rfp) v(rfn)
let vout = v(rfp) - v(rfn)
wrdata sign_q_minus.txt vout

* Q code +4
alterparam signq = 0
alterparam stepq = 1
reset
tran 5p 30n 20n 5p
linearize v(rfp) v(rfn)
let vout = v(rfp) - v(rfn)
wrdata sign_q_step.txt vout
.endc

.end
