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

* ------------------------------------------------------------------------
* Wire load estimates
* ------------------------------------------------------------------------
* 0.35 fF a um, as the drawn core's common-source buses extract (93 fF on
* about 265 um of met2 and met3 between vss shields, make extract at
* revision bd188e3)

* DAC outputs to the core's common-source spines, about 40 um. Each
* channel's two routes run side by side between shields, and the estimate
* assumes them equal. About 1 fF of difference would move the carrier by
* about 1 LSB, as the core's own wiring showed.
Cwcsip csip   vss  14f
Cwcsin csin   vss  14f
Cwcsqp csqp   vss  14f
Cwcsqn csqn   vss  14f

* detector tap from the core's output spines to the rfamp, about 40 um a
* side, which lowers the tank by about 0.3 %
Cwtapp rfp    vss  14f
Cwtapn rfn    vss  14f

* bias lines from the bias block, about 100 um each
Cwbgi  ibgmi  vss  35f
Cwbgq  ibgmq  vss  35f
Cwbdi  ibdaci vss  35f
Cwbdq  ibdacq vss  35f
Cwbci  ibcasi vss  35f
Cwbcq  ibcasq vss  35f
Cwba   ibamp  vss  35f
Cwbd   ibdet  vss  35f
Cwbc   ibcmp  vss  35f

.ends gustiq
