* ------------------------------------------------------------------------
* rfamp.spice   three-stage ac-coupled amplifier for the detector tap
* ------------------------------------------------------------------------

.subckt rfamp vdd vss ib inp inn outp outn

* ------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------

* tail master, 20 uA in four 4/0.5 units, each its own mismatch draw,
* since the tails follow its error
XMtm1  ib   ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtm2  ib   ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtm3  ib   ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtm4  ib   ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* The gates sit 0.45 V below vdd, not at the output level, so that the
* tails keep 0.2 V at 1.62 V while the loads drop 0.8 V.
XMgb   gb   ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 m=4 mult=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XRgb   vdd  gb   vss  sky130_fd_pr__res_high_po_1p41 l=96.41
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

* 1.1 mA tail, 220 units
XMt1   s1   ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 m=220 mult=220
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* 1.46 kohm, 0.8 V drop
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

XMt2   s2   ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 m=220 mult=220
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

XMt3   s3   ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 m=220 mult=220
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
