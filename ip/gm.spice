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

* tails, 8 fingers of 18.75 um, Vdsat near 0.18 V for headroom
XMtp   srcp  ib  vss vss sky130_fd_pr__nfet_01v8 w=150 l=0.5 nf=8
+ ad=21.75 as=27.19 pd=152.3 ps=190.4
XMtn   srcn  ib  vss vss sky130_fd_pr__nfet_01v8 w=150 l=0.5 nf=8
+ ad=21.75 as=27.19 pd=152.3 ps=190.4

* ------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------
* lvt, 60 um a side in 4 fingers: low Vgs lifts the sources off the tails
XMip   outp  inp srcp vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=4
+ ad=8.70 as=13.05 pd=61.2 ps=91.7
XMin   outn  inn srcn vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=4
+ ad=8.70 as=13.05 pd=61.2 ps=91.7

* ------------------------------------------------------------------------
* Degeneration
* ------------------------------------------------------------------------
* About 440 ohm between the sources: with 2/gm near 230 ohm the pair gives
* 1.2 mA peak differential for 0.4 V peak differential.

XRdeg  srcp  srcn vss sky130_fd_pr__res_high_po w=2.85 l=3.3

.ends gm
