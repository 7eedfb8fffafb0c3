* GUSTIQ core bench: the drawn mixer core alone at full-scale SSB
* ------------------------------------------------------------------------
* core.sp   mixcore into its coil, tuning capacitors and 100 ohm
* ------------------------------------------------------------------------

.include ip/coil.spice
.include ip/bias.spice

.param fbb  = 10e6
.param amp  = 0.2
.param vcm  = 1.15

* ------------------------------------------------------------------------
* Core, coil, tuning and next stage
* ------------------------------------------------------------------------
Xcore  0 ibi ibq bbip bbin bbqp bbqn loip loin loqp loqn rfp rfn
+ csip csin csqp csqn mixcore
Xcoil  rfp rfn vdd coil

* tuning capacitors as in ip/gustiq.spice, one a side to vss
XCtp   rfp  0  sky130_fd_pr__cap_mim_m3_1 w=31.11 l=31.11
XCtn   rfn  0  sky130_fd_pr__cap_mim_m3_1 w=31.11 l=31.11

* next stage, 50 ohm a side to a decoupled centre
Rloadp rfp tc 50
Rloadn rfn tc 50
Ctc    tc 0 10p

* ------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------
Vdd    vdd 0 {vdd}
Iref   iref 0 20u
Rref   iref 0 10Meg
Vlow   low 0 0
Rden   det_en low 1k

Xbias  vdd 0 iref det_en ibi ibq ib_daci ib_dacq ib_casi ib_casq
+ ib_amp ib_det ib_cmp bias

* unused bias outputs into diodes like those of their blocks
XLdi   ib_daci ib_daci 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdq   ib_dacq ib_dacq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XLci   ib_casi ib_casi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XLcq   ib_casq ib_casq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XLa    ib_amp  ib_amp  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XLd    ib_det  ib_det  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XLc    ib_cmp  ib_cmp  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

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

.control
save v(rfp) v(rfn) i(vdd)

* 20 ns to settle, then two baseband periods
tran 5p 220n 20n 5p

meas tran supply_a avg i(vdd)
let supply = -1000 * supply_a
echo "core_supply_ma = $&supply"

* output for the spectrum
linearize v(rfp) v(rfn)
let vout = v(rfp) - v(rfn)
wrdata core_out.txt vout
.endc

.end
