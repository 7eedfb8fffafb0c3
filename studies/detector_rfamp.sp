* GUSTIQ rfamp study: gain, common-mode gain and headroom
* ------------------------------------------------------------------------
* detector_rfamp.sp   rfamp in the output network, AC and operating point
* ------------------------------------------------------------------------
* Run beside a header from studies/study_header.sh CORNER.

.include header.spice

Vdd    vdd 0 {vdd}
Iref   iref 0 20u
Rref   iref 0 10Meg
Xbias  vdd 0 iref vdd ibgi ibgq ibdi ibdq ibci ibcq iba ibd ibc bias
XLgi   ibgi   ibgi   0  0  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLgq   ibgq   ibgq   0  0  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdi   ibdi   ibdi   0  0  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdq   ibdq   ibdq   0  0  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLci   ibci   ibci   0  0  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLcq   ibcq   ibcq   0  0  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xcoil  rfp rfn vdd coil
XCtp   rfp 0 sky130_fd_pr__cap_mim_m3_1 w=31.11 l=31.11
XCtn   rfn 0 sky130_fd_pr__cap_mim_m3_1 w=31.11 l=31.11
Rloadp rfp tc 50
Rloadn rfn tc 50
Ctc    tc 0 10p
Cqp    rfp 0 100f
Cqn    rfn 0 100f

Xamp   vdd 0 iba rfp rfn ap an rfamp
Xdet   vdd 0 ibd ap an lo lo ha hb detector
Vlo    lo 0 0

* input capacitance: a second rfamp, each input driven on its own at the
* tap's DC level
Xamp2  vdd 0 iba2 cinp cinn cap can rfamp
Iba2   vdd    iba2   20u
Vcinp  cinp 0 dc {vdd} ac 0
Vcinn  cinn 0 dc {vdd} ac 0
Ccap   cap 0 30f
Ccan   can 0 30f

* differential drive, then common mode
Idp    rfp 0 dc 0 ac 0.5
Idn    rfn 0 dc 0 ac -0.5
Icp    rfp 0 dc 0 ac 0
Icn    rfn 0 dc 0 ac 0

.control
set noaskquit

* operating point: gate bias, tails, outputs, detector levels
op
print v(xamp.gb) v(xamp.s1) v(xamp.t1) v(xamp.o1p)
print v(xamp.s2) v(xamp.t2) v(xamp.o2p) v(xamp.s3) v(xamp.t3) v(ap)
print v(xdet.gb) v(xdet.cg) v(xdet.sd) v(xdet.det) i(vdd)
print @m.xamp.xm2p.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xamp.xm2p.msky130_fd_pr__nfet_01v8_lvt[gds]
print @m.xamp.xm2p.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xamp.xmt2.msky130_fd_pr__nfet_01v8_lvt[vdsat]

* differential gain at 2 GHz
ac lin 1 2e9 2e9
let gdb = db((v(ap)-v(an))/(v(rfp)-v(rfn)))
print gdb

* input capacitance of one side at 2 GHz
alter vcinp ac = 1
ac lin 1 2e9 2e9
let cin_ff = imag(-i(vcinp))/(2*pi*2e9)*1e15
print cin_ff

* common-mode gain from the tap to the rfamp output
alter vcinp ac = 0
alter idp ac = 0
alter idn ac = 0
alter icp ac = 1
alter icn ac = 1
ac lin 3 8e9 16e9
let gcm = mag((v(ap)+v(an))/(v(rfp)+v(rfn)))
print gcm
.endc
.end
