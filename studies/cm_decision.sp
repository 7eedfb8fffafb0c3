* GUSTIQ whole-circuit decision at fixed codes
* ------------------------------------------------------------------------
* cm_decision.sp   one Q decision of the whole circuit near its optimum
* ------------------------------------------------------------------------
* Run beside a header from studies/study_header.sh CORNER. The I code stays
* at -4; the Q code is qest - 7 while sample A is taken and qest + 7 while
* sample B is, with the logic's timing after a wait shortened to 200 ns.

.include header.spice

.param vcm   = 1.15
.param offi  = 7.3m
.param offq  = -22m
.param qest  = 13
.param tw    = 200n
.param te    = 100p

* ------------------------------------------------------------------------
* Modulator, coil and next stage
* ------------------------------------------------------------------------
Xdut   vdd 0 bbip bbin bbqp bbqn loip loin loqp loqn rfp rfn iref
+ ci0 ci1 ci2 ci3 ci4 ci5 cq0 cq1 cq2 cq3 cq4 cq5
+ det_en samp_a samp_b az latch cmp gustiq
Xcoil  rfp rfn vdd coil
Rloadp rfp tc 50
Rloadn rfn tc 50
Ctc    tc 0 10p
Ccmp   cmp 0 5f

Vdd    vdd 0 {vdd}
Iref   iref 0 20u
Rref   iref 0 10Meg

* ------------------------------------------------------------------------
* Baseband idle with the top bench's offsets, 100 ohm a pin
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
* LO, 2 GHz square, 50 ohm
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
* Codes and path control, through 1k as from the logic
* ------------------------------------------------------------------------
* Q bit k of probe A (qest - 7) and probe B (qest + 7), both positive here
.param qa = {qest - 7}
.param qb = {qest + 7}
.func bit(value, k) {floor(value/pwr(2, k)) - 2*floor(value/pwr(2, k + 1))}

Vlow   low  0 0
Vhigh  high 0 {vdd}
Rci0   ci0 low  1k
Rci1   ci1 low  1k
Rci2   ci2 high 1k
Rci3   ci3 low  1k
Rci4   ci4 low  1k
Rci5   ci5 high 1k
Vq0    xq0 0 PWL(0 {vdd*bit(qa,0)} {tw+50n} {vdd*bit(qa,0)} {tw+50n+te} {vdd*bit(qb,0)} {tw+100n} {vdd*bit(qb,0)} {tw+100n+te} {vdd*bit(qa,0)})
Vq1    xq1 0 PWL(0 {vdd*bit(qa,1)} {tw+50n} {vdd*bit(qa,1)} {tw+50n+te} {vdd*bit(qb,1)} {tw+100n} {vdd*bit(qb,1)} {tw+100n+te} {vdd*bit(qa,1)})
Vq2    xq2 0 PWL(0 {vdd*bit(qa,2)} {tw+50n} {vdd*bit(qa,2)} {tw+50n+te} {vdd*bit(qb,2)} {tw+100n} {vdd*bit(qb,2)} {tw+100n+te} {vdd*bit(qa,2)})
Vq3    xq3 0 PWL(0 {vdd*bit(qa,3)} {tw+50n} {vdd*bit(qa,3)} {tw+50n+te} {vdd*bit(qb,3)} {tw+100n} {vdd*bit(qb,3)} {tw+100n+te} {vdd*bit(qa,3)})
Vq4    xq4 0 PWL(0 {vdd*bit(qa,4)} {tw+50n} {vdd*bit(qa,4)} {tw+50n+te} {vdd*bit(qb,4)} {tw+100n} {vdd*bit(qb,4)} {tw+100n+te} {vdd*bit(qa,4)})
Rcq0   cq0 xq0  1k
Rcq1   cq1 xq1  1k
Rcq2   cq2 xq2  1k
Rcq3   cq3 xq3  1k
Rcq4   cq4 xq4  1k
Rcq5   cq5 low  1k

Ven    ven 0 PWL(0 0 {te} {vdd})
Vsa    vsa 0 PWL(0 0 {tw} 0 {tw+te} {vdd} {tw+50n} {vdd} {tw+50n+te} 0)
Vsb    vsb 0 PWL(0 0 {tw+50n} 0 {tw+50n+te} {vdd} {tw+100n} {vdd} {tw+100n+te} 0)
Vla    vla 0 PWL(0 0 {tw+125n} 0 {tw+125n+te} {vdd} {tw+150n} {vdd} {tw+150n+te} 0)
Rden   det_en ven 1k
Rsa    samp_a vsa 1k
Rsb    samp_b vsb 1k
Raz    az     vsb 1k
Rlat   latch  vla 1k

.control
save v(xdut.hold_a) v(xdut.hold_b) v(cmp) v(xdut.xdet.det) v(xdut.xdet.dum)
+ v(xdut.ampp) v(xdut.ampn) v(rfp) v(rfn)
tran 5p 350n 0 5p

let hd = v(xdut.hold_a) - v(xdut.hold_b)
meas tran held find hd at=325n
meas tran cmp_out find v(cmp) at=349n
meas tran det_a avg v(xdut.xdet.det) from=230n to=250n
meas tran det_b avg v(xdut.xdet.det) from=280n to=300n
meas tran dum_a avg v(xdut.xdet.dum) from=230n to=250n
let vd = v(rfp) - v(rfn)
meas tran tap_a rms vd from=230n to=250n
meas tran tap_b rms vd from=280n to=300n
let held_ab_mv = -held*1e3
print held_ab_mv cmp_out det_a det_b dum_a tap_a tap_b
linearize v(xdut.xdet.det) v(xdut.xdet.dum) v(xdut.hold_a) v(xdut.hold_b) v(cmp)
wrdata decision_out.txt v(xdut.xdet.det) v(xdut.xdet.dum) v(xdut.hold_a) v(xdut.hold_b) v(cmp)
.endc

.end
