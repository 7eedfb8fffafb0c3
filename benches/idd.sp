* GUSTIQ idd bench: supply current with every block on
* ------------------------------------------------------------------------
* idd.sp   supply current, all blocks on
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
* Logic inputs, DAC codes at full scale, detector path on
* ------------------------------------------------------------------------
* Sampling, auto-zero and latch run at the 20 MHz calibration rate with
* the same phases as the calibration logic, so the comparator's switching
* current is in the mean.
Vhigh  high 0 {vdd}
Vlow   low 0 0
Rci0   ci0 high 1k
Rci1   ci1 high 1k
Rci2   ci2 high 1k
Rci3   ci3 high 1k
Rci4   ci4 high 1k
Rci5   ci5 low  1k
Rcq0   cq0 high 1k
Rcq1   cq1 high 1k
Rcq2   cq2 high 1k
Rcq3   cq3 high 1k
Rcq4   cq4 high 1k
Rcq5   cq5 low  1k
Rden   det_en high 1k
* two-clock decisions: latch in the first half of probe A, samp_a in its
* second half, samp_b over probe B with az in its first half
Vsa    xsa  0 pulse(0 {vdd} 25n  100p 100p 24.9n 100n)
Vsb    xsb  0 pulse(0 {vdd} 50n  100p 100p 49.9n 100n)
Vaz    xaz  0 pulse(0 {vdd} 50n  100p 100p 24.9n 100n)
Vlat   xlat 0 pulse(0 {vdd} 0n   100p 100p 24.9n 100n)
Rsa    xsa  samp_a 1k
Rsb    xsb  samp_b 1k
Raz    xaz  az     1k
Rlat   xlat latch  1k

.control
save i(vdd)

* start-up, then one whole decision cycle of 100 ns. With the three-clock
* cycle the mean over a cycle from 100 ns was within 0.01 mA of the one
* from 200 ns (tt, the run's deck of the CI run of revision 7271b5b).
tran 10p 200n 100n 10p
meas tran supply_a avg i(vdd)
let supply = -1000 * supply_a
echo "supply_ma = $&supply"
.endc

.end
