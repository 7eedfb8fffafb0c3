* ------------------------------------------------------------------------
* caldac.spice   signed 5-bit current DAC for carrier trim
* ------------------------------------------------------------------------

.subckt caldac vdd vss ib ibc b0 b1 b2 b3 b4 sgn outl outr

* ------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------

* reference diode, five fingers in the unit's length and width bin
* w=4.63 a finger gives a 3.6 uA unit at tt from the 21.3 uA that ib delivers
XMr     xr    ib    vss   vss  sky130_fd_pr__nfet_01v8 w=23.15 l=4.5 nf=5
+ ad=4.03 as=5.37 pd=26.8 ps=35.7

* reference cascode holds xr at the units' drain voltage, 5.56 unit cascodes
XMrc    ib    ibc   xr    vss  sky130_fd_pr__nfet_01v8 w=2.78 l=0.25 nf=1
+ ad=0.8062 as=0.8062 pd=6.14 ps=6.14

* cascode bias, W/L sets the units 0.10 to 0.14 V above vdsat
XMcb    ibc   ibc   vss   vss  sky130_fd_pr__nfet_01v8 w=1.2 l=2 nf=1
+ ad=0.348 as=0.348 pd=2.98 ps=2.98

* ------------------------------------------------------------------------
* Binary-weighted unit sinks
* ------------------------------------------------------------------------

* 18 um2 unit for a sigma under 1 % at gm/Id up to 12 (ss_cold)
* Each bit is one device of 2^n unit fingers. Its mismatch scales with its
* whole area, as the sum of separate units would, at a fifth of the cost
* in simulation.
XU0     s0    ib    vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=4.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XU1     s1    ib    vss   vss  sky130_fd_pr__nfet_01v8 w=8 l=4.5 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
XU2     s2    ib    vss   vss  sky130_fd_pr__nfet_01v8 w=16 l=4.5 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
XU3     s3    ib    vss   vss  sky130_fd_pr__nfet_01v8 w=32 l=4.5 nf=8
+ ad=4.64 as=5.80 pd=34.32 ps=42.90
XU4     s4    ib    vss   vss  sky130_fd_pr__nfet_01v8 w=64 l=4.5 nf=16
+ ad=9.28 as=10.44 pd=68.64 ps=77.22

* one cascode a bit, w=0.5 a unit at short L for a small drain
XC0     d0    ibc   s0    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XC1     d1    ibc   s1    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.25 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2     d2    ibc   s2    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XC3     d3    ibc   s3    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XC4     d4    ibc   s4    vss  sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* ------------------------------------------------------------------------
* Steering
* ------------------------------------------------------------------------

* bit switches to the summing node, width for under 0.1 V drop
XS0     sum   b0    d0    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1     sum   b1    d1    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2     sum   b2    d2    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3     sum   b3    d3    vss  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS4     sum   b4    d4    vss  sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 nf=1
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* dump switches to vdd, small since vdd leaves them ample headroom
XD0     vdd   b0n   d0    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1     vdd   b1n   d1    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2     vdd   b2n   d2    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3     vdd   b3n   d3    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD4     vdd   b4n   d4    vss  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* sign switches, sgn low sinks from outl (a positive code)
* w=2 keeps each output near 5 fF at tt and still leaves the cascodes in
* saturation down to 0.7 V at ss_cold.
XSL     outl  sgnn  sum   vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR     outr  sgn   sum   vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* complement inverters, minimum size for static levels
XIP0    b0n   b0    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN0    b0n   b0    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP1    b1n   b1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN1    b1n   b1    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP2    b2n   b2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN2    b2n   b2    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP3    b3n   b3    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN3    b3n   b3    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP4    b4n   b4    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN4    b4n   b4    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIPs    sgnn  sgn   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINs    sgnn  sgn   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends caldac
