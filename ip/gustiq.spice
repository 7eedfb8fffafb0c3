* ------------------------------------------------------------------------
* gustiq.spice   I/Q modulator top level with tuning capacitor
* ------------------------------------------------------------------------
* The coil and the 100 ohm next stage are outside the IP, on rfp and rfn.

.subckt gustiq vdd vss bbip bbin bbqp bbqn loip loin loqp loqn rfp rfn iref
+ ci0 ci1 ci2 ci3 ci4 ci5 cq0 cq1 cq2 cq3 cq4 cq5
+ det_en samp_a samp_b az latch cmp

* ------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------
Xbias  vdd vss iref det_en ibgmi ibgmq ibdaci ibdacq ibcasi ibcasq
+ ibamp ibdet ibcmp bias

* ------------------------------------------------------------------------
* Transconductors and switching quads
* ------------------------------------------------------------------------
Xcore  vss ibgmi ibgmq bbip bbin bbqp bbqn loip loin loqp loqn
+ rfp rfn csip csin csqp csqn mixcore

* ------------------------------------------------------------------------
* Calibration DACs
* ------------------------------------------------------------------------
* code bit 5 is the sign
Xdaci  vdd vss ibdaci ibcasi ci0 ci1 ci2 ci3 ci4 ci5 csip csin caldac
Xdacq  vdd vss ibdacq ibcasq cq0 cq1 cq2 cq3 cq4 cq5 csqp csqn caldac

* ------------------------------------------------------------------------
* Tuning capacitor
* ------------------------------------------------------------------------
* Tunes the 6 nH coil to 2.0 GHz with the quads' drains, the detector
* tap and the wire loads.
XCtune rfp rfn sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ------------------------------------------------------------------------
* Detector path
* ------------------------------------------------------------------------
Xamp   vdd vss ibamp rfp rfn ampp ampn rfamp
Xdet   vdd vss ibdet ampp ampn samp_a samp_b hold_a hold_b detector
Xcmp   vdd vss ibcmp hold_a hold_b az latch cmp comparator

.ends gustiq
