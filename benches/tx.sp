* GUSTIQ tx bench: single-sideband transmission at full scale
* ------------------------------------------------------------------------
* tx.sp   full-scale SSB tone into the coil and 100 ohm
* ------------------------------------------------------------------------

.include ip/mixcore.spice
.include ip/gustiq.spice

.param fbb  = 10e6
.param amp  = 0.2
.param vcm  = 1.15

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
Vbip   sip 0 sin({vcm} {amp}  {fbb} 0 0 90)
Vbin   sin 0 sin({vcm} {-amp} {fbb} 0 0 90)
Vbqp   sqp 0 sin({vcm} {-amp} {fbb} 0 0 0)
Vbqn   sqn 0 sin({vcm} {amp}  {fbb} 0 0 0)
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
* Logic inputs, codes zero and detector path off
* ------------------------------------------------------------------------
Vlow   low 0 0
Rci0   ci0 low 1k
Rci1   ci1 low 1k
Rci2   ci2 low 1k
Rci3   ci3 low 1k
Rci4   ci4 low 1k
Rci5   ci5 low 1k
Rcq0   cq0 low 1k
Rcq1   cq1 low 1k
Rcq2   cq2 low 1k
Rcq3   cq3 low 1k
Rcq4   cq4 low 1k
Rcq5   cq5 low 1k
Rden   det_en low 1k
Rsa    samp_a low 1k
Rsb    samp_b low 1k
Raz    az low 1k
Rlat   latch low 1k

* KLU with 20 ns of settling gave the figures of the default solver with
* 100 ns, to 0.01 dB on a mismatch sample at tt and at ss_hot
.options klu

.control
save v(rfp) v(rfn) i(vdd)

* 20 ns to settle, then one baseband period. A 10 ps maximum step gave
* the sideband, image and carrier of the 5 ps step to 0.01 dB on the
* worst samples of the CI run of revision 7271b5b (tt samples 8 and 9),
* in about 70 % of the time. Products more than 43 dB below the sideband
* (images and carriers without mismatch, counter-intermodulation) moved by
* up to 1.5 dB (CI run of revision d452bda).
tran 5p 120n 20n 10p

meas tran supply_a avg i(vdd)
let supply = -1000 * supply_a
echo "tx_supply_ma = $&supply"

* output for the spectrum
linearize v(rfp) v(rfn)
let vout = v(rfp) - v(rfn)
wrdata tx_out.txt vout
.endc

.end
