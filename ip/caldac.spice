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
* Each bit has its own switch to either output, so a zero magnitude leaves
* both outputs on five off switches whatever the sign. A shared summing
* node behind a sign switch would hang on one common source only and move
* the carrier with the sign alone.

* to outl, a positive code (sgn low)
XL0     outl  l0    d0    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL1     outl  l1    d1    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL2     outl  l2    d2    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL3     outl  l3    d3    vss  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL4     outl  l4    d4    vss  sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 nf=1
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* to outr, a negative code
XR0     outr  r0    d0    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR1     outr  r1    d1    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2     outr  r2    d2    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR3     outr  r3    d3    vss  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR4     outr  r4    d4    vss  sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 nf=1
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

* ------------------------------------------------------------------------
* Switch drivers, minimum size for static levels
* ------------------------------------------------------------------------
* l = b and not sgn, r = b and sgn, as NOR gates of the complements

* sign
XIPs    sgnn  sgn   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINs    sgnn  sgn   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 0
XIP0    b0n   b0    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN0    b0n   b0    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLPa0   l0a   b0n   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLPb0   l0    sgn   l0a   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLNa0   l0    b0n   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLNb0   l0    sgn   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPa0   r0a   b0n   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRPb0   r0    sgnn  r0a   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRNa0   r0    b0n   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNb0   r0    sgnn  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1
XIP1    b1n   b1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN1    b1n   b1    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLPa1   l1a   b1n   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLPb1   l1    sgn   l1a   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLNa1   l1    b1n   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLNb1   l1    sgn   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPa1   r1a   b1n   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRPb1   r1    sgnn  r1a   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRNa1   r1    b1n   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNb1   r1    sgnn  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2
XIP2    b2n   b2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN2    b2n   b2    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLPa2   l2a   b2n   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLPb2   l2    sgn   l2a   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLNa2   l2    b2n   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLNb2   l2    sgn   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPa2   r2a   b2n   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRPb2   r2    sgnn  r2a   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRNa2   r2    b2n   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNb2   r2    sgnn  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 3
XIP3    b3n   b3    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN3    b3n   b3    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLPa3   l3a   b3n   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLPb3   l3    sgn   l3a   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLNa3   l3    b3n   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLNb3   l3    sgn   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPa3   r3a   b3n   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRPb3   r3    sgnn  r3a   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRNa3   r3    b3n   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNb3   r3    sgnn  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 4
XIP4    b4n   b4    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN4    b4n   b4    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLPa4   l4a   b4n   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLPb4   l4    sgn   l4a   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLNa4   l4    b4n   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLNb4   l4    sgn   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPa4   r4a   b4n   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRPb4   r4    sgnn  r4a   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRNa4   r4    b4n   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNb4   r4    sgnn  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------
* Wire load estimates
* ------------------------------------------------------------------------
* 0.35 fF a um, as the drawn core's common-source buses extract (93 fF on
* about 265 um of met2 and met3 between vss shields, make extract at
* revision bd188e3)

* Output buses along the ten steering switches, about 130 um each, drawn
* side by side between shields. The estimate assumes no imbalance between
* outl and outr. A difference on the common sources moves the carrier by
* about 1 LSB a fF, and the core's own pairs extract within 0.1 fF (I) and
* 1.5 fF (Q).
Cwol    outl  vss   45f
Cwor    outr  vss   45f

* gate lines along the unit row, about 140 um each
Cwib    ib    vss   50f
Cwibc   ibc   vss   50f

.ends caldac
