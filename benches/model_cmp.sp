* GUSTIQ model extraction: comparator threshold under the logic's timing
* ------------------------------------------------------------------------
* model_cmp.sp   decisions on stepped held differences, comparator alone
* ------------------------------------------------------------------------
* benches/model.py fills the @ fields and writes drive.spice with the
* held levels and the az and latch timing of gustiq_cal.

.include @HEADER@
.include @NETLIST@

Xbias  vdd 0 iref det_en ibgmi ibgmq ibdaci ibdacq ibcasi ibcasq
+ ibamp ibdet ibcmp bias
Xcmp   vdd 0 ibcmp cin_a cin_b az latch cmp comparator
Ccmp   cmp 0 5f

Vdd    vdd 0 {vdd}
Iref   iref 0 20u
Rref   iref 0 10Meg

* core, DAC and detector path currents into diodes, as the detector bench
* loads them
XLgmi  ibgmi  ibgmi  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLgmq  ibgmq  ibgmq  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdaci ibdaci ibdaci 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdacq ibdacq ibdacq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLcasi ibcasi ibcasi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLcasq ibcasq ibcasq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLamp  ibamp  ibamp  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdet  ibdet  ibdet  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* held levels through the hold capacitors' size, so that the latch's
* kickback meets the impedance that it meets on the detector
Rcina  level_a cin_a 20k
Rcinb  level_b cin_b 20k
XChka  cin_a 0 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
XChkb  cin_b 0 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1

* ------------------------------------------------------------------------
* Logic inputs through their drive resistance
* ------------------------------------------------------------------------
Rden   det_en_o det_en 1k
Raz    az_o az 1k
Rlat   latch_o latch 1k
.include drive.spice

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(cmp) v(cin_a) v(cin_b)
tran 20p @TSTOP@ 0 @TMAX@
wrdata cmp_out.txt v(cmp) v(cin_a) v(cin_b)
.endc

.end
