* GUSTIQ offset study: carrier of baseband offsets, idle and full scale
* ------------------------------------------------------------------------
* offset_gain.sp   offset carrier at idle and at full scale
* ------------------------------------------------------------------------
* Run by make study-offset, which writes header.spice with the corner's
* models, temperature, supply and the blocks.

.include header.spice

.param fbb      = 10e6
.param vcm      = 1.15
.param amp      = 0
.param stepi    = 0
.param stepq    = 0

* offsets of the top bench, about +6 LSB on I and -18 LSB on Q
.param offi     = 7.3m
.param offq     = -22m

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
* Baseband, 100 ohm a pin
* ------------------------------------------------------------------------
* I is a cosine and Q a negative sine, so the wanted sideband is LO + fbb
Vbip   sip 0 sin({vcm + offi/2} {amp}  {fbb} 0 0 90)
Vbin   sin 0 sin({vcm - offi/2} {-amp} {fbb} 0 0 90)
Vbqp   sqp 0 sin({vcm + offq/2} {-amp} {fbb} 0 0 0)
Vbqn   sqn 0 sin({vcm - offq/2} {amp}  {fbb} 0 0 0)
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
* Logic inputs, detector path off, codes 0 or +4
* ------------------------------------------------------------------------
Vlow   low 0 0
Vci2   ci2_s 0 {vdd * stepi}
Vcq2   cq2_s 0 {vdd * stepq}
Rci0   ci0 low 1k
Rci1   ci1 low 1k
Rci2   ci2 ci2_s 1k
Rci3   ci3 low 1k
Rci4   ci4 low 1k
Rci5   ci5 low 1k
Rcq0   cq0 low 1k
Rcq1   cq1 low 1k
Rcq2   cq2 cq2_s 1k
Rcq3   cq3 low 1k
Rcq4   cq4 low 1k
Rcq5   cq5 low 1k
Rden   det_en low 1k
Rsa    samp_a low 1k
Rsb    samp_b low 1k
Raz    az low 1k
Rlat   latch low 1k

.options klu

.control
save v(rfp) v(rfn)

* offsets alone, at idle
tran 5p 30n 20n 5p
linearize v(rfp) v(rfn)
let vout = v(rfp) - v(rfn)
wrdata offset_idle.txt vout

* 4 LSB of I code at idle, for the carrier of one LSB on each axis
alterparam stepi = 1
reset
tran 5p 30n 20n 5p
linearize v(rfp) v(rfn)
let vout = v(rfp) - v(rfn)
wrdata offset_step.txt vout

* 4 LSB of Q code
alterparam stepi = 0
alterparam stepq = 1
reset
tran 5p 30n 20n 5p
linearize v(rfp) v(rfn)
let vout = v(rfp) - v(rfn)
wrdata offset_step_q.txt vout

* offsets with the full-scale tone, 20 ns to settle and one baseband period
alterparam stepq = 0
alterparam amp = 0.2
reset
tran 5p 120n 20n 5p
linearize v(rfp) v(rfn)
let vout = v(rfp) - v(rfn)
wrdata offset_full.txt vout
.endc

.end
