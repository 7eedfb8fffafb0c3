* GUSTIQ modulator output noise for the detector bench
* ------------------------------------------------------------------------
* detector_mixnoise.sp   mixcore noise at the tap, idle, LO held
* ------------------------------------------------------------------------
* Run beside a header from studies/study_header.sh CORNER. The tap noise is
* referred to a differential current at 2 GHz, once with the mixcore on
* the network and once with the bench's 100 fF drain estimate in its
* place; their difference in power is the modulator's own part.

.include header.spice

.param vcm = 1.15

Vdd    vdd 0 {vdd}
Iref   iref 0 20u
Rref   iref 0 10Meg
Xbias  vdd 0 iref vdd ibgi ibgq ibdi ibdq ibci ibcq iba ibd ibc bias
XLdi   ibdi   ibdi   0  0  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdq   ibdq   ibdq   0  0  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLci   ibci   ibci   0  0  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLcq   ibcq   ibcq   0  0  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLa    iba    iba    0  0  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLd    ibd    ibd    0  0  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLc    ibc    ibc    0  0  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------
* With the mixcore
* ------------------------------------------------------------------------
Xcore  0 ibgi ibgq bbip bbin bbqp bbqn loip loin loqp loqn
+ rfp rfn csip csin csqp csqn mixcore
Xcoil  rfp rfn vdd coil
XCtp   rfp 0 sky130_fd_pr__cap_mim_m3_1 w=31.11 l=31.11
XCtn   rfn 0 sky130_fd_pr__cap_mim_m3_1 w=31.11 l=31.11
Rloadp rfp tc 50
Rloadn rfn tc 50
Ctc    tc 0 10p
Iac    rfp rfn dc 0 ac 1

* baseband at its common mode, 100 ohm a pin; LO held at the rails
Vbb    bb 0 {vcm}
Rbip   bb bbip 100
Rbin   bb bbin 100
Rbqp   bb bbqp 100
Rbqn   bb bbqn 100
Rlip   vdd loip 50
Rlin   0   loin 50
Rlqp   vdd loqp 50
Rlqn   0   loqn 50

* ------------------------------------------------------------------------
* Without it
* ------------------------------------------------------------------------
Xcoil2 rfp2 rfn2 vdd coil
XCtp2  rfp2 0 sky130_fd_pr__cap_mim_m3_1 w=31.11 l=31.11
XCtn2  rfn2 0 sky130_fd_pr__cap_mim_m3_1 w=31.11 l=31.11
Rloadp2 rfp2 tc2 50
Rloadn2 rfn2 tc2 50
Ctc2   tc2 0 10p
Cqp2   rfp2 0 100f
Cqn2   rfn2 0 100f
Iac2   rfp2 rfn2 dc 0 ac 0

.control
set noaskquit
noise v(rfp,rfn) Iac lin 1 2e9 2e9
alter iac ac = 0
alter iac2 ac = 1
noise v(rfp2,rfn2) Iac2 lin 1 2e9 2e9
let in_with_pa    = mag(noise1.inoise_spectrum)*1e12
let in_without_pa = mag(inoise_spectrum)*1e12
let in_mix_pa     = sqrt(in_with_pa^2 - in_without_pa^2)
print in_with_pa in_without_pa in_mix_pa
.endc
.end
