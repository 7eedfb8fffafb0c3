* ------------------------------------------------------------------------
* quad.spice   Gilbert switching quad, lvt switches
* ------------------------------------------------------------------------
* Each switch is two 15 um fingers of nfet_01v8_lvt. The lvt devices hold
* the common sources higher at each LO crossing, which the transconductor
* needs for headroom; 30 um keeps Vgs near 0.25 V over threshold at 1.2 mA.

.subckt quad vss lop lon csp csn outp outn

* left pair, from csp
XM1a  outp lop csp vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=1
+ ad=4.35 as=4.35 pd=30.58 ps=30.58
XM1b  outp lop csp vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=1
+ ad=4.35 as=4.35 pd=30.58 ps=30.58
XM2a  outn lon csp vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=1
+ ad=4.35 as=4.35 pd=30.58 ps=30.58
XM2b  outn lon csp vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=1
+ ad=4.35 as=4.35 pd=30.58 ps=30.58

* right pair, from csn
XM3a  outn lop csn vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=1
+ ad=4.35 as=4.35 pd=30.58 ps=30.58
XM3b  outn lop csn vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=1
+ ad=4.35 as=4.35 pd=30.58 ps=30.58
XM4a  outp lon csn vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=1
+ ad=4.35 as=4.35 pd=30.58 ps=30.58
XM4b  outp lon csn vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=1
+ ad=4.35 as=4.35 pd=30.58 ps=30.58

.ends quad
