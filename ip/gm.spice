* ------------------------------------------------------------------------
* gm.spice   source-degenerated baseband transconductor
* ------------------------------------------------------------------------

.subckt gm vss ib inp inn outp outn

* ------------------------------------------------------------------------
* Tail mirror
* ------------------------------------------------------------------------
* 20 uA from the bias block sets 1.2 mA in each tail (ratio 60).
* L = 0.5 keeps the tails matched, since a tail mismatch is carrier leakage.

* diode, 1/60 of one tail
XMd    ib    ib  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=1
+ ad=0.725 as=0.725 pd=5.58 ps=5.58

* left tail, 8 fingers of 18.75 um, Vdsat near 0.18 V for headroom
XMtp1  srcp  ib  vss vss sky130_fd_pr__nfet_01v8 w=18.75 l=0.5 nf=1
+ ad=5.44 as=5.44 pd=38.08 ps=38.08
XMtp2  srcp  ib  vss vss sky130_fd_pr__nfet_01v8 w=18.75 l=0.5 nf=1
+ ad=5.44 as=5.44 pd=38.08 ps=38.08
XMtp3  srcp  ib  vss vss sky130_fd_pr__nfet_01v8 w=18.75 l=0.5 nf=1
+ ad=5.44 as=5.44 pd=38.08 ps=38.08
XMtp4  srcp  ib  vss vss sky130_fd_pr__nfet_01v8 w=18.75 l=0.5 nf=1
+ ad=5.44 as=5.44 pd=38.08 ps=38.08
XMtp5  srcp  ib  vss vss sky130_fd_pr__nfet_01v8 w=18.75 l=0.5 nf=1
+ ad=5.44 as=5.44 pd=38.08 ps=38.08
XMtp6  srcp  ib  vss vss sky130_fd_pr__nfet_01v8 w=18.75 l=0.5 nf=1
+ ad=5.44 as=5.44 pd=38.08 ps=38.08
XMtp7  srcp  ib  vss vss sky130_fd_pr__nfet_01v8 w=18.75 l=0.5 nf=1
+ ad=5.44 as=5.44 pd=38.08 ps=38.08
XMtp8  srcp  ib  vss vss sky130_fd_pr__nfet_01v8 w=18.75 l=0.5 nf=1
+ ad=5.44 as=5.44 pd=38.08 ps=38.08

* right tail, same
XMtn1  srcn  ib  vss vss sky130_fd_pr__nfet_01v8 w=18.75 l=0.5 nf=1
+ ad=5.44 as=5.44 pd=38.08 ps=38.08
XMtn2  srcn  ib  vss vss sky130_fd_pr__nfet_01v8 w=18.75 l=0.5 nf=1
+ ad=5.44 as=5.44 pd=38.08 ps=38.08
XMtn3  srcn  ib  vss vss sky130_fd_pr__nfet_01v8 w=18.75 l=0.5 nf=1
+ ad=5.44 as=5.44 pd=38.08 ps=38.08
XMtn4  srcn  ib  vss vss sky130_fd_pr__nfet_01v8 w=18.75 l=0.5 nf=1
+ ad=5.44 as=5.44 pd=38.08 ps=38.08
XMtn5  srcn  ib  vss vss sky130_fd_pr__nfet_01v8 w=18.75 l=0.5 nf=1
+ ad=5.44 as=5.44 pd=38.08 ps=38.08
XMtn6  srcn  ib  vss vss sky130_fd_pr__nfet_01v8 w=18.75 l=0.5 nf=1
+ ad=5.44 as=5.44 pd=38.08 ps=38.08
XMtn7  srcn  ib  vss vss sky130_fd_pr__nfet_01v8 w=18.75 l=0.5 nf=1
+ ad=5.44 as=5.44 pd=38.08 ps=38.08
XMtn8  srcn  ib  vss vss sky130_fd_pr__nfet_01v8 w=18.75 l=0.5 nf=1
+ ad=5.44 as=5.44 pd=38.08 ps=38.08

* ------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------
* lvt, 60 um a side in 4 fingers: low Vgs lifts the sources off the tails

XMip1  outp  inp srcp vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=1
+ ad=4.35 as=4.35 pd=30.58 ps=30.58
XMip2  outp  inp srcp vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=1
+ ad=4.35 as=4.35 pd=30.58 ps=30.58
XMip3  outp  inp srcp vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=1
+ ad=4.35 as=4.35 pd=30.58 ps=30.58
XMip4  outp  inp srcp vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=1
+ ad=4.35 as=4.35 pd=30.58 ps=30.58

XMin1  outn  inn srcn vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=1
+ ad=4.35 as=4.35 pd=30.58 ps=30.58
XMin2  outn  inn srcn vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=1
+ ad=4.35 as=4.35 pd=30.58 ps=30.58
XMin3  outn  inn srcn vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=1
+ ad=4.35 as=4.35 pd=30.58 ps=30.58
XMin4  outn  inn srcn vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=1
+ ad=4.35 as=4.35 pd=30.58 ps=30.58

* ------------------------------------------------------------------------
* Degeneration
* ------------------------------------------------------------------------
* About 440 ohm between the sources: with 2/gm near 230 ohm the pair gives
* 1.2 mA peak differential for 0.4 V peak differential.

XRdeg  srcp  srcn vss sky130_fd_pr__res_high_po w=2.85 l=3.3

.ends gm
