* ------------------------------------------------------------------------
* gm.spice   source-degenerated baseband transconductor
* ------------------------------------------------------------------------

.subckt gm vss ib inp inn outp outn

* ------------------------------------------------------------------------
* Tail mirror
* ------------------------------------------------------------------------
* About 64 uA from the bias block sets 1.2 mA in each tail at tt.
* L = 0.5 keeps the tails matched, since a tail mismatch is carrier leakage.

* diode, one finger in the tails' width bin (7 um and up), width set at tt
XMd    ib    ib  vss vss sky130_fd_pr__nfet_01v8 w=18.9 l=0.5 nf=1
+ ad=5.481 as=5.481 pd=38.38 ps=38.38

* tails, 20 fingers of 18.75 um for a low Vdsat, which keeps 50 mV of margin
* through the LO crossings at full scale
XMtp   srcp  ib  vss vss sky130_fd_pr__nfet_01v8 w=375 l=0.5 nf=20
+ ad=54.38 as=59.81 pd=380.8 ps=418.9
XMtn   srcn  ib  vss vss sky130_fd_pr__nfet_01v8 w=375 l=0.5 nf=20
+ ad=54.38 as=59.81 pd=380.8 ps=418.9

* ------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------
* lvt, 45 um a side in 4 fingers, an even count for the common-centroid
* array. A wider pair lifts the sources for the tails, but an offset's
* carrier then moves more from idle to full scale.
XMip   outp  inp srcp vss sky130_fd_pr__nfet_01v8_lvt w=45 l=0.15 nf=4
+ ad=6.525 as=9.788 pd=46.16 ps=69.24
XMin   outn  inn srcn vss sky130_fd_pr__nfet_01v8_lvt w=45 l=0.15 nf=4
+ ad=6.525 as=9.788 pd=46.16 ps=69.24

* ------------------------------------------------------------------------
* Degeneration
* ------------------------------------------------------------------------
* About 520 ohm between the sources with the contact heads, sized for 1.2 mA
* peak differential from 0.4 V peak differential.

XRdeg  srcp  srcn vss sky130_fd_pr__res_high_po w=2.85 l=3.3

.ends gm
