* ------------------------------------------------------------------------
* comparator.spice   auto-zeroed pre-amplifier, StrongARM and SR latch
* ------------------------------------------------------------------------

.subckt comparator vdd vss ib inp inn az latch cmp

* ------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------

* bias master; its gate is also the level to which the latch inputs are
* reset outside the compare window
XMb    ib   ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XCb    ib   vss  sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* 20 uA into the tail master
XMm    pb   ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpb   pb   pb   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------
* Input select
* ------------------------------------------------------------------------

* Outside the compare window both pre-amplifier gates see inp, so that
* gi follows hold A while it is sampled. Select_a opens before select_b
* closes, so that the two hold capacitors never meet.
XSap   gi   sela inp  inp  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XSan   gi   xa   inp  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XSbp   gi   selb inn  inn  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XSbn   gi   xb   inn  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* Each input also carries a shorted copy of the other select switch, so
* that both hold capacitors take the same charge at every select edge.
XDap   inp  selb inp  inp  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XDan   inp  xb   inp  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XDbp   inn  sela inn  inn  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XDbn   inn  xa   inn  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------
* Pre-amplifier
* ------------------------------------------------------------------------

* Two PMOS stages, because the held levels lie between 0 and vdd - 0.7 V
* and the first stage's outputs sit near 0.5 V.

* stage 1, 40 uA tail, 25 kohm loads; 8/0.35 keeps the load on the hold
* capacitors small
XM1a   p1a  inp  t1   vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1i   p1i  gi   t1   vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMt1   t1   pb   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 m=2 mult=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XR1a   p1a  vss  vss  sky130_fd_pr__res_high_po_0p69 l=51.96
XR1i   p1i  vss  vss  sky130_fd_pr__res_high_po_0p69 l=51.96

* Stage 2 sees stage 1 through 400 fF and has its inputs set to vr2
* during auto-zero, so stage 1's offset is stored there and the latch
* inputs carry only stage 2's. A large stored offset at the latch inputs
* let the latch's kickback fall unequally on them, which left up to
* 1.3 mV of offset at ff_hot.
XCma   p1a  q2a  sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCmi   p1i  q2i  sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XYa    q2a  az   vr2  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XYi    q2i  az   vr2  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* vr2, the stage 1 output level: one 20 uA unit into 25 kohm
XMr    vr2  pb   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XRr    vr2  vss  vss  sky130_fd_pr__res_high_po_0p69 l=51.96
XCr    vr2  vss  sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* stage 2, 40 uA tail, 25 kohm loads; 24/0.35 for weak inversion, since
* its gates load no hold capacitor
XM2a   pa   q2a  t2   vdd  sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=1
+ ad=6.96 as=6.96 pd=48.58 ps=48.58
XM2i   pi   q2i  t2   vdd  sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=1
+ ad=6.96 as=6.96 pd=48.58 ps=48.58
XMt2   t2   pb   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 m=2 mult=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XR2a   pa   vss  vss  sky130_fd_pr__res_high_po_0p69 l=51.96
XR2i   pi   vss  vss  sky130_fd_pr__res_high_po_0p69 l=51.96

* ------------------------------------------------------------------------
* Output offset storage
* ------------------------------------------------------------------------

XCsa   pa   la   sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCsb   pi   lb   sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* driven by the window gate itself, so that they open before select_a
XZa    la   wb   ib   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XZb    lb   wb   ib   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------

XKbp   lk   latch vdd vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XKbn   lk   latch vss vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XKp    ck   lk   vdd  vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XKn    ck   lk   vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

XMs    st   ck   vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, 8/1 so that its offset over the pre-amplifier gain stays
* near 0.2 mV
XMia   da   la   st   vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMib   db   lb   st   vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

XMca   oa   ob   da   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcb   ob   oa   db   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqa   oa   ob   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqb   ob   oa   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge
XMra   oa   ck   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrb   ob   ck   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrxa  da   ck   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrxb  db   ck   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------

* Inverters isolate the StrongARM from the state of the SR latch; a NAND
* latch on oa and ob loaded them by its own state and gave 0.5 mV of
* hysteresis.
XIap   oai  oa   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XIan   oai  oa   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XIbp   obi  ob   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XIbn   obi  ob   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* A carrier larger in sample A holds inp below inn, pulls la under lb
* and ob low, which sets q: q = nor(oai, qb), qb = nor(obi, q)
XNqa   nq   oai  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XNqb   q    qb   nq   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XNqc   q    oai  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XNqd   q    qb   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

XNba   nqb  obi  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XNbb   qb   q    nqb  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XNbc   qb   obi  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XNbd   qb   q    vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* output buffer
XOap   cb   q    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XOan   cb   q    vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XObp   cmp  cb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XObn   cmp  cb   vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------
* Compare window
* ------------------------------------------------------------------------

* The window opens when az falls and closes when latch falls; arm
* remembers that az came. It is cleared while ib is off (bon high), so
* that the first decision after det_en rises starts with the window shut.

* bias detect; the weak pull-up draws about 5 uA while ib flows
XRon   bon  vss  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XRoff  bon  ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

XAp    azb  az   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XAn    azb  az   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* arm = nor(latch, bon, armb), armb = nor(az, arm)
XR1    r1   latch vdd vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XR2    r2   bon  r1   vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XR3    arm  armb r2   vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XR4    arm  latch vss vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XR5    arm  bon  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XR6    arm  armb vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XS1    s1   az   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2    armb arm  s1   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3    armb az   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XS4    armb arm  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* wb = not (arm and azb or latch)
XW1    w1   arm  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XW2    w1   azb  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XW3    wb   latch w1  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XW4    wb   arm  w2   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XW5    w2   azb  vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XW6    wb   latch vss vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XWi    win  wb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XWj    win  wb   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------
* Non-overlapping select phases
* ------------------------------------------------------------------------

* phase a: n1 = nor(win, xb), sela = not n1, xa = not sela
XPa1   na1  win  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XPa2   n1   xb   na1  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XPa3   n1   win  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XPa4   n1   xb   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XPa5   sela n1   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPa6   sela n1   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XPa7   xa   sela vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPa8   xa   sela vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* phase b: n2 = nor(wb, xa), selb = not n2, xb = not selb
XPb1   nb1  wb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XPb2   n2   xa   nb1  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XPb3   n2   wb   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XPb4   n2   xa   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XPb5   selb n2   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPb6   selb n2   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XPb7   xb   selb vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPb8   xb   selb vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------
* Wire load estimates
* ------------------------------------------------------------------------

Cwla   la   vss  2f
Cwlb   lb   vss  2f
Cwoa   oa   vss  2f
Cwob   ob   vss  2f

.ends comparator
