* ------------------------------------------------------------------------
* rfamp.spice   three-stage ac-coupled amplifier for the detector tap
* ------------------------------------------------------------------------

.subckt rfamp vdd vss ib inp inn outp outn

* ------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------

* enable from ib
XMi    ib   ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 m=4 mult=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMe    off  ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 m=2 mult=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpu   off  vss  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* The supply switch is driven from off, a 10 uA pull-down against the weak
* pull-up, and not from a diode mirror of ib: with det_en low, ib still
* carries the bias block's leakage, which such a mirror passed on to the
* tails (4.4 mA at ff_hot). off also holds the tail master low.
XMps   sw   off  vdd  vdd  sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
XMoff  m    off  vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* Tail master, about 20 uA at tt, set by vdd - Vgs across poly of the
* loads' kind, so that the load drop no longer follows the resistor corner
* and the gain holds at ff_hot. Four units, each its own mismatch draw.
XRm    sw   m    vss  sky130_fd_pr__res_high_po_1p41 l=274
XMtm1  m    m    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtm2  m    m    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtm3  m    m    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtm4  m    m    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* The pair gates sit below vdd by a fixed fraction of the load drop, low
* enough for the pairs to stay saturated at ff_hot, where the drop is
* largest, and high enough for the tails and their resistors at ss_hot.
XMgb   gb   m    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 m=4 mult=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XRgb   vdd  gb   vss  sky130_fd_pr__res_high_po_1p41 l=125
XCgb   gb   vss  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* Each gate takes its bias through 20 kohm, which with the coupling
* capacitor settles in a few ns after det_en rises.

* ------------------------------------------------------------------------
* Stage 1
* ------------------------------------------------------------------------

* 150 fF in series with the gate keeps the tap load under 30 fF
XC1p   inp  g1p  sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XC1n   inn  g1n  sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XRb1p  g1p  gb   vss  sky130_fd_pr__res_high_po_0p35 l=20.56
XRb1n  g1n  gb   vss  sky130_fd_pr__res_high_po_0p35 l=20.56

* narrower pair than stages 2 and 3 for the input capacitance
XM1p   o1n  g1p  s1   vss  sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=1
+ ad=4.06 as=4.06 pd=28.58 ps=28.58
XM1n   o1p  g1n  s1   vss  sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=1
+ ad=4.06 as=4.06 pd=28.58 ps=28.58

* 100 ohm between the pair's sources and its tail. The differential
* signal does not see it, but the quads' common mode at 8 GHz, which the
* drain capacitance of the 220 tail units alone would pass, meets the
* resistor; the three stages pass about a fifth of what they did.
XRt1   s1   t1   sky130_fd_pr__res_generic_po w=4 l=8.3
XMt1   t1   m    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 m=220 mult=220
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* 1.46 kohm at tt; the drop is 0.57 to 0.9 V over the corners
XR1p   vdd  o1p  vss  sky130_fd_pr__res_high_po_1p41 l=5.11
XR1n   vdd  o1n  vss  sky130_fd_pr__res_high_po_1p41 l=5.11

* ------------------------------------------------------------------------
* Stage 2
* ------------------------------------------------------------------------

* 400 fF, large beside the gate
XC2p   o1p  g2p  sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC2n   o1n  g2n  sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XRb2p  g2p  gb   vss  sky130_fd_pr__res_high_po_0p35 l=20.56
XRb2n  g2n  gb   vss  sky130_fd_pr__res_high_po_0p35 l=20.56

* 20/0.15 at 0.55 mA a side, near moderate inversion
XM2p   o2n  g2p  s2   vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2n   o2p  g2n  s2   vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58

XRt2   s2   t2   sky130_fd_pr__res_generic_po w=4 l=8.3
XMt2   t2   m    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 m=220 mult=220
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

XR2p   vdd  o2p  vss  sky130_fd_pr__res_high_po_1p41 l=5.11
XR2n   vdd  o2n  vss  sky130_fd_pr__res_high_po_1p41 l=5.11

* ------------------------------------------------------------------------
* Stage 3
* ------------------------------------------------------------------------

* as stage 2
XC3p   o2p  g3p  sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC3n   o2n  g3n  sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XRb3p  g3p  gb   vss  sky130_fd_pr__res_high_po_0p35 l=20.56
XRb3n  g3n  gb   vss  sky130_fd_pr__res_high_po_0p35 l=20.56

XM3p   outn g3p  s3   vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3n   outp g3n  s3   vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58

XRt3   s3   t3   sky130_fd_pr__res_generic_po w=4 l=8.3
XMt3   t3   m    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 m=220 mult=220
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

XR3p   vdd  outp vss  sky130_fd_pr__res_high_po_1p41 l=5.11
XR3n   vdd  outn vss  sky130_fd_pr__res_high_po_1p41 l=5.11

* ------------------------------------------------------------------------
* Wire load estimates
* ------------------------------------------------------------------------

* wiring and the bottom plates of the coupling capacitors
Cw1p   g1p  vss  4f
Cw1n   g1n  vss  4f
Cw2p   g2p  vss  6f
Cw2n   g2n  vss  6f
Cw3p   g3p  vss  6f
Cw3n   g3n  vss  6f
Cwop   outp vss  5f
Cwon   outn vss  5f

.ends rfamp
