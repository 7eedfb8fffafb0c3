* ------------------------------------------------------------------------
* quad.spice   Gilbert switching quad, lvt switches
* ------------------------------------------------------------------------
* Each switch is two 15 um fingers of nfet_01v8_lvt with a shared drain.
* The lvt devices hold the common sources higher at each LO crossing, which
* the transconductor needs for headroom, and 30 um keeps Vgs near 0.25 V
* over threshold at 1.2 mA.

.subckt quad vss lop lon csp csn outp outn

* left pair, from csp
XM1   outp lop csp vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=2
+ ad=4.35 as=8.70 pd=30.58 ps=61.16
XM2   outn lon csp vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=2
+ ad=4.35 as=8.70 pd=30.58 ps=61.16

* right pair, from csn
XM3   outn lop csn vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=2
+ ad=4.35 as=8.70 pd=30.58 ps=61.16
XM4   outp lon csn vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=2
+ ad=4.35 as=8.70 pd=30.58 ps=61.16

.ends quad
