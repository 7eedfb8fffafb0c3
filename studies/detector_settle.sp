* GUSTIQ hold settling study
* ------------------------------------------------------------------------
* detector_settle.sp   hold A within its 25 ns window after a step
* ------------------------------------------------------------------------
* Run beside a header from studies/study_header.sh CORNER. Probe-A and
* probe-B clocks alternate from 300 ns with the logic's timing, two pairs
* at -45 dBm and then two at -51 dBm. Hold A's charge (its voltage
* against the dummy output) at the end of the first -51 dBm window, after
* the step, is compared with the end of the second, after a window at the
* same level; the square-law gates float for the same time before each.
* The quads' common mode and the noise of the detector bench are left out.

.include header.spice

.param p1    = -45
.param p2    = -51
.param tedge = 100p
.param v1 = {sqrt(0.2*pwr(10, p1/10))}
.param v2 = {sqrt(0.2*pwr(10, p2/10))}

Vdd    vdd 0 {vdd}
Iref   iref 0 20u
Rref   iref 0 10Meg
Xbias  vdd 0 iref en ibgi ibgq ibdi ibdq ibci ibcq iba ibd ibc bias
XLgi   ibgi   ibgi   0  0  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLgq   ibgq   ibgq   0  0  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdi   ibdi   ibdi   0  0  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdq   ibdq   ibdq   0  0  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLci   ibci   ibci   0  0  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLcq   ibcq   ibcq   0  0  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------
* Output network and carrier
* ------------------------------------------------------------------------
Xcoil  rfp rfn vdd coil
XCtp   rfp 0 sky130_fd_pr__cap_mim_m3_1 w=31.11 l=31.11
XCtn   rfn 0 sky130_fd_pr__cap_mim_m3_1 w=31.11 l=31.11
Rloadp rfp tc 50
Rloadn rfn tc 50
Ctc    tc 0 10p
Cqp    rfp 0 100f
Cqn    rfn 0 100f
Rsp    rfp 0 5k
Rsn    rfn 0 5k

Vlev   lev  0 PWL(0 {v1} 500n {v1} {500n+tedge} {v2})
Vzinv  zinv 0 0
Bcp    rfp 0 I = v(lev)*v(zinv)*sin(4e9*pi*time)
Bcn    rfn 0 I = -v(lev)*v(zinv)*sin(4e9*pi*time)
Iac    rfp rfn dc 0 ac 1

* ------------------------------------------------------------------------
* Detector path
* ------------------------------------------------------------------------
Xamp   vdd 0 iba rfp rfn ap an rfamp
Xdet   vdd 0 ibd ap an sa sb ha hb detector
Xcmp   vdd 0 ibc ha hb az la cmp comparator
Ccmp   cmp 0 5f

* ------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------
* sample A in the second half of each probe-A clock, sample B over the
* whole probe-B clock
Ven    ven 0 dc {vdd} PWL(0 0 {tedge} {vdd})
Vsa    vsa 0 PWL(0 0 325n 0 {325n+tedge} {vdd} 350n {vdd} {350n+tedge} 0
+                 425n 0 {425n+tedge} {vdd} 450n {vdd} {450n+tedge} 0
+                 525n 0 {525n+tedge} {vdd} 550n {vdd} {550n+tedge} 0
+                 625n 0 {625n+tedge} {vdd} 650n {vdd} {650n+tedge} 0)
Vsb    vsb 0 PWL(0 0 350n 0 {350n+tedge} {vdd} 400n {vdd} {400n+tedge} 0
+                 450n 0 {450n+tedge} {vdd} 500n {vdd} {500n+tedge} 0
+                 550n 0 {550n+tedge} {vdd} 600n {vdd} {600n+tedge} 0)
Vaz    vaz 0 0
Vla    vla 0 0
Ren    ven en 1k
Rsa    vsa sa 1k
Rsb    vsb sb 1k
Raz    vaz az 1k
Rla    vla la 1k

.control
set noaskquit

* carrier amplitude from the network's impedance at 2 GHz
save rfp rfn
ac lin 1 2e9 2e9
let m_z = mag(v(rfp)-v(rfn))
alter vzinv dc = 1/m_z

save ha xdet.det xdet.dum
tran 10p 651n 0 30p

* hold A's charge at the end of the window before the step, after it and
* one window later
let qa = v(ha) - v(xdet.dum)
meas tran m_q1 find qa at=450n
meas tran m_q2 find qa at=550n
meas tran m_q3 find qa at=650n
let step_mv     = 1e3*(m_q3 - m_q1)
let settled_pct = 100*(m_q2 - m_q1)/(m_q3 - m_q1)

* det as each window opens
meas tran m_d1 avg v(xdet.det) from=424n to=425n
meas tran m_d2 avg v(xdet.det) from=524n to=525n
meas tran m_d3 avg v(xdet.det) from=624n to=625n
let det_settled_pct = 100*(m_d2 - m_d1)/(m_d3 - m_d1)
print step_mv settled_pct det_settled_pct
.endc
.end
