* ------------------------------------------------------------------------
* detector.spice   square-law power detector with two hold capacitors
* ------------------------------------------------------------------------

.subckt detector vdd vss ib inp inn samp_a samp_b hold_a hold_b

* ------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------

* enable from ib, as in the rfamp
XMi    ib   ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 m=4 mult=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMe    off  ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 m=2 mult=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpu   off  vss  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMps   sw   off  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMoff  gb   off  vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* Gate bias of both pairs, about 47 uA at tt, set by vdd - Vcg across
* poly of the load's kind, so that the load drop no longer follows the
* resistor corner. Each pair device is twice as wide as the diode and
* carries about 61 uA at its lower drain voltage. The diode lies in the
* pairs' width bin (7 um and up at L = 0.15), so that the mirror does not
* straddle two model bins, and the resistor is set for the quiet level of
* det of the diodes in the 4 um bin at ss_cold and ff_hot.
XRm    sw   cg   vss  sky130_fd_pr__res_high_po_1p41 l=70
XMb    gb   gb   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1
+ ad=2.03 as=2.03 pd=14.58 ps=14.58
XCb    gb   vss  sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* cascode gate 0.28 to 0.43 V above the pair gates
XRc    cg   gb   vss  sky130_fd_pr__res_high_po_1p41 l=31.94
XCc    cg   vss  sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* ------------------------------------------------------------------------
* Gate bias refresh
* ------------------------------------------------------------------------

* The pair gates are tied to gb only while neither sample is taken, and
* float from the start of sample A to the end of sample B. Their kT/C
* noise and the switch charge are then the same in both samples, where a
* bias resistor would add its noise to each sample separately.

* refresh = nor(samp_a, samp_b); the long pull-up rejects a glitch where
* samp_a falls as samp_b rises
XFa    fr1  samp_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XFb    frn  samp_b fr1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XFc    frn  samp_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XFd    frn  samp_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XFe    frb  frn  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XFf    frb  frn  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XFg    fr   frb  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XFh    fr   frb  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* The refresh has only the first half of a probe-A clock. Switches of
* 1.5 um bring the gates back to gb within it at ss_cold, and the charge
* they leave is frozen on the gates for both samples alike.
XBp    gp   fr   gb   vss  sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
XBn    gn   fr   gb   vss  sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
XBdp   gdp  fr   gb   vss  sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
XBdn   gdn  fr   gb   vss  sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58

* ------------------------------------------------------------------------
* Square-law pair
* ------------------------------------------------------------------------

* 300 fF, ten times the gate
XCip   inp  gp   sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCin   inn  gn   sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* 14/0.15 at about 54 uA, near weak inversion, where the rectified
* current per volt squared is largest
XMp    sd   gp   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=1
+ ad=4.06 as=4.06 pd=28.58 ps=28.58
XMn    sd   gn   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=1
+ ad=4.06 as=4.06 pd=28.58 ps=28.58

* Without the cascode the output conductance of the short pair, working
* into the load, halves the detected change.
XMc    det  cg   sd   vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58

* 8.7 kohm at tt. The drop follows vdd, from about 0.8 V at ss_cold,
* which keeps det below the comparator's input ceiling, to about 1.4 V at
* ff_hot, which leaves the cascode about 0.2 V.
XRd    vdd  det  vss  sky130_fd_pr__res_high_po_1p41 l=36.5
XCd    det  vdd  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* ------------------------------------------------------------------------
* Dummy pair
* ------------------------------------------------------------------------

* gate capacitors in place of the coupling capacitors
XCdp   gdp  vss  sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCdn   gdn  vss  sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

XMdp   sdd  gdp  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=1
+ ad=4.06 as=4.06 pd=28.58 ps=28.58
XMdn   sdd  gdn  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=1
+ ad=4.06 as=4.06 pd=28.58 ps=28.58
XMdc   dum  cg   sdd  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
XRdd   vdd  dum  vss  sky130_fd_pr__res_high_po_1p41 l=36.5
XCdd   dum  vdd  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* ------------------------------------------------------------------------
* Sample and hold
* ------------------------------------------------------------------------

XIap   sab  samp_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XIan   sab  samp_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XIap2  saa  sab  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XIan2  saa  sab  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XIbp   sbb  samp_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XIbn   sbb  samp_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XIbp2  sba  sbb  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XIbn2  sba  sbb  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* Transmission gates; the PMOS wells sit on det, so that no body effect
* opens a gap between the two halves at 1.62 V and -30 C. Sample A has
* only the second half of its clock, so the gates are 4.5 um and the hold
* capacitors 0.35 pF: at ss_cold hold A takes 95.0 % of a step from -45
* to -51 dBm within its 25 ns, against 88.1 % with the earlier 1.5 um
* gates, 0.5 pF and 0.42 um refresh switches (make study-detector-settle
* at revision 343a7f6, schematic, no mismatch). 0.25 pF gave 98.1 %, but
* the offset toward sample A that the detector bench shows grew as the
* capacitance fell, and took 1.1 mV from the worst of four ff_hot samples.
XSap   hold_a sab det  det  sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1
+ ad=1.305 as=1.305 pd=9.58 ps=9.58
XSan   hold_a saa det  vss  sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 nf=1
+ ad=1.305 as=1.305 pd=9.58 ps=9.58
XSbp   hold_b sbb det  det  sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1
+ ad=1.305 as=1.305 pd=9.58 ps=9.58
XSbn   hold_b sba det  vss  sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 nf=1
+ ad=1.305 as=1.305 pd=9.58 ps=9.58

* half-size shorted dummies take back the channel charge that each gate
* leaves on its hold capacitor
XDap   hold_a saa hold_a det sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 nf=1
+ ad=0.653 as=0.653 pd=5.08 ps=5.08
XDan   hold_a sab hold_a vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 nf=1
+ ad=0.653 as=0.653 pd=5.08 ps=5.08
XDbp   hold_b sba hold_b det sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 nf=1
+ ad=0.653 as=0.653 pd=5.08 ps=5.08
XDbn   hold_b sbb hold_b vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 nf=1
+ ad=0.653 as=0.653 pd=5.08 ps=5.08

* Both hold capacitors return to the dummy output, so that a supply or
* temperature drift between the two samples is common to both.
XCha   hold_a dum sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
XChb   hold_b dum sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1

* ------------------------------------------------------------------------
* Wire load estimates
* ------------------------------------------------------------------------

Cwgp   gp   vss  3f
Cwgn   gn   vss  3f
Cwdp   gdp  vss  3f
Cwdn   gdn  vss  3f

.ends detector
