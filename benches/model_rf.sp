* GUSTIQ model extraction: carrier vectors in the real output network
* ------------------------------------------------------------------------
* model_rf.sp   bias, core and DACs with the LO switching, stepped codes
* ------------------------------------------------------------------------
* benches/model.py fills the @ fields and writes drive.spice, the stepped
* codes and baseband of one run. The blocks stand in the top level's order
* (bias, mixcore, caldacs, tuning capacitors), so that their mismatch draw
* is the whole circuit's. The detector path is left out, since the carrier
* does not depend on it.

.include @HEADER@
.include @NETLIST@

Xbias  vdd 0 iref det_en ibgmi ibgmq ibdaci ibdacq ibcasi ibcasq
+ ibamp ibdet ibcmp bias
Xcore  0 ibgmi ibgmq bbip bbin bbqp bbqn loip loin loqp loqn
+ qp qn csip csin csqp csqn mixcore
Xdaci  vdd 0 ibdaci ibcasi ci0 ci1 ci2 ci3 ci4 ci5 csip csin caldac
Xdacq  vdd 0 ibdacq ibcasq cq0 cq1 cq2 cq3 cq4 cq5 csqp csqn caldac
XCtp   rfp 0 sky130_fd_pr__cap_mim_m3_1 w=31.11 l=31.11
XCtn   rfn 0 sky130_fd_pr__cap_mim_m3_1 w=31.11 l=31.11

* ------------------------------------------------------------------------
* Output network and meters
* ------------------------------------------------------------------------
* zero-volt sources meter the quads' output current
Vsp    qp rfp 0
Vsn    qn rfn 0
Xcoil  rfp rfn vdd coil
* next stage, 50 ohm a side to a decoupled centre
Rloadp rfp tc 50
Rloadn rfn tc 50
Ctc    tc 0 10p

Vdd    vdd 0 {vdd}
Iref   iref 0 20u
Rref   iref 0 10Meg

* detector path currents into diodes, as the detector bench loads them
XLamp  ibamp ibamp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdet  ibdet ibdet 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLcmp  ibcmp ibcmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------
* Baseband, 100 ohm a pin
* ------------------------------------------------------------------------
* bi and bq carry the differential input, offset and tone point together
.param vcm = 1.15
Bbip   sip 0 V = vcm + v(bi)/2
Bbin   sin 0 V = vcm - v(bi)/2
Bbqp   sqp 0 V = vcm + v(bq)/2
Bbqn   sqn 0 V = vcm - v(bq)/2
Rbip   sip bbip 100
Rbin   sin bbin 100
Rbqp   sqp bbqp 100
Rbqn   sqn bbqn 100

* ------------------------------------------------------------------------
* Code inputs through their drive resistance
* ------------------------------------------------------------------------
Rci0   ci0_o ci0 1k
Rci1   ci1_o ci1 1k
Rci2   ci2_o ci2 1k
Rci3   ci3_o ci3 1k
Rci4   ci4_o ci4 1k
Rci5   ci5_o ci5 1k
Rcq0   cq0_o cq0 1k
Rcq1   cq1_o cq1 1k
Rcq2   cq2_o cq2 1k
Rcq3   cq3_o cq3 1k
Rcq4   cq4_o cq4 1k
Rcq5   cq5_o cq5 1k
Rden   det_en_o det_en 1k
.include drive.spice

* ------------------------------------------------------------------------
* LO, 2 GHz square, 50 ohm, 40 ps 10-90 %
* ------------------------------------------------------------------------
* The LO starts 187.5 ps into its period, with the positive switches of
* both quads on. Started with every LO input low, as the top bench starts,
* the common sources begin near ground and the carrier took about 30 ns to
* settle, longer than these runs can afford.
Vlip   xlip 0 pulse({vdd} 0 62.5p  50p 50p 200p 500p)
Vlin   xlin 0 pulse(0 {vdd} 62.5p  50p 50p 200p 500p)
Vlqp   xlqp 0 pulse({vdd} 0 187.5p 50p 50p 200p 500p)
Vlqn   xlqn 0 pulse(0 {vdd} 187.5p 50p 50p 200p 500p)
Rlip   xlip loip 50
Rlin   xlin loin 50
Rlqp   xlqp loqp 50
Rlqn   xlqn loqn 50

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(rfp) v(rfn) i(vsp) i(vsn)
tran @TMAX@ @TSTOP@ 0 @TMAX@
wrdata rf_out.txt v(rfp) v(rfn) i(vsp) i(vsn)
.endc

.end
