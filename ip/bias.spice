* ------------------------------------------------------------------------
* bias.spice   bias currents mirrored from iref
* ------------------------------------------------------------------------
* Every output sources 20 uA into a diode of the block that it feeds, except
* the transconductor outputs, which source 60 uA from three units.
* The detector path outputs pass only while det_en is high.

.subckt bias vdd vss iref det_en ib_gmi ib_gmq ib_daci ib_dacq ib_casi ib_casq
+ ib_amp ib_det ib_cmp

* master diode, fed by the 20 uA sink outside the IP
* wide lvt device keeps iref near 1 V at ss_cold; L=1 for output resistance
XMref  iref iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58

* mirror outputs, one device each so that each draws its own mismatch
* transconductors, three fingers of the unit for 60 uA
XMgi   ib_gmi  iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=3
+ ad=11.6 as=11.6 pd=81.16 ps=81.16
XMgq   ib_gmq  iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=3
+ ad=11.6 as=11.6 pd=81.16 ps=81.16
* DACs, cascode bias, detector path
XMdi   ib_daci iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
XMdq   ib_dacq iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
XMci   ib_casi iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
XMcq   ib_casq iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
XMa    amp_m   iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
XMd    det_m   iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
XMc    cmp_m   iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58

* detector path enable
XMinp  en_b det_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinn  en_b det_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* Series switches, on with the gate at vss. Each passes its current as a
* common-gate stage and drops a few hundred mV, which the mirror outputs
* have room for.
XSa    ib_amp en_b amp_m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XSd    ib_det en_b det_m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XSc    ib_cmp en_b cmp_m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------
* Wire load estimates
* ------------------------------------------------------------------------
* 0.35 fF a um, as the drawn core's common-source buses extract (make
* extract at revision bd188e3)

* mirror gate line along the master and its nine outputs, about 200 um
Cwiref  iref  vss   70f

* enable line to the three series switches, about 60 um
Cwen    en_b  vss   20f

.ends bias
