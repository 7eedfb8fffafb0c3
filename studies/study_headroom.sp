* GUSTIQ headroom study: transconductor margins over a full-scale cycle
* ------------------------------------------------------------------------
* study_headroom.sp   plateau, tail current and tail margin
* ------------------------------------------------------------------------
* Run by make study-headroom on the schematic. Device parameters are read
* here rather than in tx, whose mixcore is replaced by the extracted one.

.include header.spice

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
* The positive phases start high, so the operating point has the LO held
* at a rail. The waveforms match tx's after the first edge.
Vlip   xlip 0 pulse({vdd} 0 250p 50p 50p 200p 500p)
Vlin   xlin 0 pulse(0 {vdd} 250p 50p 50p 200p 500p)
Vlqp   xlqp 0 pulse({vdd} 0 375p 50p 50p 200p 500p)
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

.options klu

.control
* ------------------------------------------------------------------------
* Plateau, LO at a rail and baseband at its common mode
* ------------------------------------------------------------------------
alter vbip sin = [ 1.15 0 10e6 0 0 90 ]
alter vbin sin = [ 1.15 0 10e6 0 0 90 ]
alter vbqp sin = [ 1.15 0 10e6 0 0 0 ]
alter vbqn sin = [ 1.15 0 10e6 0 0 0 ]
op
let plateau_v = (v(xdut.csip) + v(xdut.csin) + v(xdut.csqp) + v(xdut.csqn)) / 4
let tail_ma   = 1000 * @m.xdut.xcore.xgmi.xmtp.msky130_fd_pr__nfet_01v8[id]
let tailq_ma  = 1000 * @m.xdut.xcore.xgmq.xmtn.msky130_fd_pr__nfet_01v8[id]
let idle_ma   = -1000 * i(vdd)
let vdsat_mv  = 1000 * @m.xdut.xcore.xgmi.xmtp.msky130_fd_pr__nfet_01v8[vdsat]
let bias_ua   = 1e6 * @m.xdut.xcore.xgmi.xmd.msky130_fd_pr__nfet_01v8[id]
echo "plateau_v = $&plateau_v"
echo "tail_ma = $&tail_ma"
echo "tail_q_ma = $&tailq_ma"
echo "idle_supply_ma = $&idle_ma"
echo "tail_vdsat_mv = $&vdsat_mv"
echo "gm_bias_ua = $&bias_ua"
print v(xdut.csip) v(xdut.csin) v(xdut.csqp) v(xdut.csqn)

* ------------------------------------------------------------------------
* Full-scale cycle
* ------------------------------------------------------------------------
alter vbip sin = [ 1.15 0.2 10e6 0 0 90 ]
alter vbin sin = [ 1.15 -0.2 10e6 0 0 90 ]
alter vbqp sin = [ 1.15 -0.2 10e6 0 0 0 ]
alter vbqn sin = [ 1.15 0.2 10e6 0 0 0 ]
save v(xdut.xcore.xgmi.srcp) v(xdut.xcore.xgmi.srcn)
+ v(xdut.xcore.xgmq.srcp) v(xdut.xcore.xgmq.srcn)
+ @m.xdut.xcore.xgmi.xmtp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xgmi.xmtn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xgmq.xmtp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xgmq.xmtn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xgmi.xmip.msky130_fd_pr__nfet_01v8_lvt[vds]
+ @m.xdut.xcore.xgmi.xmip.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xcore.xgmi.xmin.msky130_fd_pr__nfet_01v8_lvt[vds]
+ @m.xdut.xcore.xgmi.xmin.msky130_fd_pr__nfet_01v8_lvt[vdsat]

* 20 ns to settle from the operating point, then one baseband period
tran 5p 120n 20n 5p

let tails = vector(4)
let tails[0] = minimum(v(xdut.xcore.xgmi.srcp) - @m.xdut.xcore.xgmi.xmtp.msky130_fd_pr__nfet_01v8[vdsat])
let tails[1] = minimum(v(xdut.xcore.xgmi.srcn) - @m.xdut.xcore.xgmi.xmtn.msky130_fd_pr__nfet_01v8[vdsat])
let tails[2] = minimum(v(xdut.xcore.xgmq.srcp) - @m.xdut.xcore.xgmq.xmtp.msky130_fd_pr__nfet_01v8[vdsat])
let tails[3] = minimum(v(xdut.xcore.xgmq.srcn) - @m.xdut.xcore.xgmq.xmtn.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin = 1000 * minimum(tails)
let inputs = vector(2)
let inputs[0] = minimum(@m.xdut.xcore.xgmi.xmip.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xgmi.xmip.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let inputs[1] = minimum(@m.xdut.xcore.xgmi.xmin.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xgmi.xmin.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let input_margin = 1000 * minimum(inputs)
echo "tail_margin_mv = $&tail_margin"
echo "input_margin_mv = $&input_margin"
.endc

.end
