* GUSTIQ model extraction: detector law on the real output network
* ------------------------------------------------------------------------
* model_law.sp   rfamp and detector on an injected carrier, hold A tracking
* ------------------------------------------------------------------------
* benches/model.py fills the @ fields and writes drive.spice with the
* carrier current and the detector timing, and common.spice with the
* quads' common-mode current measured in the same sample's vector run.

.include @HEADER@
.include @NETLIST@

Xbias  vdd 0 iref det_en ibgmi ibgmq ibdaci ibdacq ibcasi ibcasq
+ ibamp ibdet ibcmp bias
XCtp   rfp 0 sky130_fd_pr__cap_mim_m3_1 w=31.11 l=31.11
XCtn   rfn 0 sky130_fd_pr__cap_mim_m3_1 w=31.11 l=31.11
Xamp   vdd 0 ibamp rfp rfn ampp ampn rfamp
Xdet   vdd 0 ibdet ampp ampn samp_a samp_b hold_a hold_b detector

* ------------------------------------------------------------------------
* Output network
* ------------------------------------------------------------------------
Xcoil  rfp rfn vdd coil
* next stage, 50 ohm a side to a decoupled centre
Rloadp rfp tc 50
Rloadn rfn tc 50
Ctc    tc 0 10p

Vdd    vdd 0 {vdd}
Iref   iref 0 20u
Rref   iref 0 10Meg

* core, DAC and comparator currents into diodes, as the detector bench
* loads them
XLgmi  ibgmi  ibgmi  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLgmq  ibgmq  ibgmq  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdaci ibdaci ibdaci 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdacq ibdacq ibdacq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLcasi ibcasi ibcasi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLcasq ibcasq ibcasq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLcmp  ibcmp  ibcmp  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------
* Quads in place of the core
* ------------------------------------------------------------------------
* Output resistance and drain capacitance of the two switching quads, the
* detector bench's estimates. The carrier is the differential current
* v(carrier) in amps peak. The common-mode phases are those of the vector
* run, whose LO starts at time zero.
Rsp    rfp 0 5k
Rsn    rfn 0 5k
Cqp    rfp 0 100f
Cqn    rfn 0 100f
Bcp    rfp 0 I = -v(carrier)/2*sin(4e9*pi*time)
Bcn    rfn 0 I = v(carrier)/2*sin(4e9*pi*time)
.include common.spice

* ------------------------------------------------------------------------
* Detector inputs through their drive resistance
* ------------------------------------------------------------------------
Rden   det_en_o det_en 1k
Rsa    samp_a_o samp_a 1k
Rsb    samp_b_o samp_b 1k
.include drive.spice

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(rfp) v(rfn) v(hold_a) v(xdet.dum)
tran @TMAX@ @TSTOP@ 0 @TMAX@
wrdata law_out.txt v(rfp) v(rfn) v(hold_a) v(xdet.dum)
.endc

.end
