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
* One capacitor a side to vss tunes the 6 nH coil to 2.0 GHz with the
* quads' drains, the detector tap, the wire loads and the next stage. A
* single capacitor across rfp and rfn would leave the quads' common mode at
* 8 and 16 GHz on a high impedance, where it swamps the detector.
XCtp   rfp  vss  sky130_fd_pr__cap_mim_m3_1 w=31.11 l=31.11
XCtn   rfn  vss  sky130_fd_pr__cap_mim_m3_1 w=31.11 l=31.11

* ------------------------------------------------------------------------
* Detector path
* ------------------------------------------------------------------------
Xamp   vdd vss ibamp rfp rfn ampp ampn rfamp
Xdet   vdd vss ibdet ampp ampn samp_a samp_b hold_a hold_b detector
Xcmp   vdd vss ibcmp hold_a hold_b az latch cmp comparator

.ends gustiq
