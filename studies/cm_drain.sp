* GUSTIQ common-mode drain current study
* ------------------------------------------------------------------------
* cm_drain.sp   quads' common-mode current at 8 and 16 GHz, fixed codes
* ------------------------------------------------------------------------
* Run in a folder of its own, beside a header and a one-thread .spiceinit:
*   studies/study_header.sh ss_cold > header.spice
*   ngspice -b cm_drain.sp
* then python3 studies/cm_drain.py cm_out.txt for the Fourier components.

.include header.spice

.param vcm   = 1.15
.param offi  = 7.3m
.param offq  = -22m

* ------------------------------------------------------------------------
* Top level, with meters on the quads' drains
* ------------------------------------------------------------------------
* As ip/gustiq.spice, flattened so that the drain currents can be read.
Xbias  vdd 0 iref det_en ibgmi ibgmq ibdaci ibdacq ibcasi ibcasq
+ ibamp ibdet ibcmp bias
Xcore  0 ibgmi ibgmq bbip bbin bbqp bbqn loip loin loqp loqn
+ qp qn csip csin csqp csqn mixcore
Vmp    rfp    qp     0
Vmn    rfn    qn     0
Xdaci  vdd 0 ibdaci ibcasi ci0 ci1 ci2 ci3 ci4 ci5 csip csin caldac
Xdacq  vdd 0 ibdacq ibcasq cq0 cq1 cq2 cq3 cq4 cq5 csqp csqn caldac
XCtp   rfp  0  sky130_fd_pr__cap_mim_m3_1 w=31.11 l=31.11
XCtn   rfn  0  sky130_fd_pr__cap_mim_m3_1 w=31.11 l=31.11
Xamp   vdd 0 ibamp rfp rfn ampp ampn rfamp
Xdet   vdd 0 ibdet ampp ampn samp_a samp_b hold_a hold_b detector
Xcmp   vdd 0 ibcmp hold_a hold_b az latch cmp comparator

* ------------------------------------------------------------------------
* Coil and next stage
* ------------------------------------------------------------------------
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
* LO, 2 GHz square, 50 ohm, as in the tx bench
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
* Codes I -4 and Q +16, detector path on and idle
* ------------------------------------------------------------------------
Vlow   low  0 0
Vhigh  high 0 {vdd}
Rci0   ci0 low  1k
Rci1   ci1 low  1k
Rci2   ci2 high 1k
Rci3   ci3 low  1k
Rci4   ci4 low  1k
Rci5   ci5 high 1k
Rcq0   cq0 low  1k
Rcq1   cq1 low  1k
Rcq2   cq2 low  1k
Rcq3   cq3 low  1k
Rcq4   cq4 high 1k
Rcq5   cq5 low  1k
Rden   det_en high 1k
Rsa    samp_a low 1k
Rsb    samp_b low 1k
Raz    az low 1k
Rlat   latch low 1k

.control
save i(vmp) i(vmn) v(rfp) v(rfn) v(ampp) v(ampn) v(xdet.sd) v(xdet.det)
+ v(xdet.dum) v(xamp.s1) v(xamp.s3)

* 20 ns to settle, then 10 LO periods on a 1 ps grid
tran 1p 25n 15n 1p
linearize i(vmp) i(vmn) v(rfp) v(rfn) v(ampp) v(ampn)
wrdata cm_out.txt i(vmp) i(vmn) v(rfp) v(rfn) v(ampp) v(ampn)
.endc

.end
