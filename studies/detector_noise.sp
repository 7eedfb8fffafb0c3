* GUSTIQ detector path noise study
* ------------------------------------------------------------------------
* detector_noise.sp   baseband noise on the held difference
* ------------------------------------------------------------------------
* Run beside a header from studies/study_header.sh CORNER. Each figure is
* an estimate from .noise at the operating point of the sampling state,
* weighted by 4 sin^2(pi f dt) for two samples dt apart: 50 ns from
* sample A to sample B, 25 ns from the end of auto-zero to the latch.

.include header.spice

Vdd    vdd 0 {vdd}
Iref   iref 0 20u
Rref   iref 0 10Meg
Xbias  vdd 0 iref vdd ibgi ibgq ibdi ibdq ibci ibcq iba ibd ibc bias
XLgi   ibgi   ibgi   0  0  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLgq   ibgq   ibgq   0  0  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdi   ibdi   ibdi   0  0  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdq   ibdq   ibdq   0  0  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLci   ibci   ibci   0  0  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLcq   ibcq   ibcq   0  0  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------
* Network and path, both samples on det
* ------------------------------------------------------------------------
Xcoil  rfp rfn vdd coil
XCtp   rfp 0 sky130_fd_pr__cap_mim_m3_1 w=31.11 l=31.11
XCtn   rfn 0 sky130_fd_pr__cap_mim_m3_1 w=31.11 l=31.11
Rloadp rfp tc 50
Rloadn rfn tc 50
Ctc    tc 0 10p
Cqp    rfp 0 100f
Cqn    rfn 0 100f

Xamp   vdd 0 iba rfp rfn ap an rfamp
Xdet   vdd 0 ibd ap an on on ha hb detector
Xcmp   vdd 0 ibc ha hb off off cmp comparator
Ccmp   cmp 0 5f
Von    on  0 {vdd}
Voff   off 0 0

* ------------------------------------------------------------------------
* Detector on quiet inputs
* ------------------------------------------------------------------------
* held at the amplifier's output level by the control section
Vqp    qp  0 0
Vqn    qn  0 0
Xdetq  vdd 0 ibq qp qn on on hqa hqb detector
Iibq   vdd ibq 20u

* ------------------------------------------------------------------------
* Comparator on sources, compare window open
* ------------------------------------------------------------------------
* latch held high keeps the window open and the second gate on inn
Xcmpq  vdd 0 ibcq cqa cqb off on cmpq comparator
Iibcq  vdd ibcq 20u
Ecqa   cqa 0 ha 0 1
Vcqb   cqb cqa dc 0 ac 1
Ccmpq  cmpq 0 5f

* ------------------------------------------------------------------------
* Gate leaks and noise inputs
* ------------------------------------------------------------------------
* The square-law gates float while either sample is taken. These leaks
* give floating gates their DC level, with time constants of tens of us.
Rkp    xdet.gp   xdet.gb   100Meg
Rkn    xdet.gn   xdet.gb   100Meg
Rkdp   xdet.gdp  xdet.gb   100Meg
Rkdn   xdet.gdn  xdet.gb   100Meg
Rkqp   xdetq.gp  xdetq.gb  100Meg
Rkqn   xdetq.gn  xdetq.gb  100Meg
Rkqdp  xdetq.gdp xdetq.gb  100Meg
Rkqdn  xdetq.gdn xdetq.gb  100Meg

* the comparator's second-stage gates float outside auto-zero
Rkca   xcmpq.q2a xcmpq.vr2 100Meg
Rkci   xcmpq.q2i xcmpq.vr2 100Meg

Idn    xdet.det  0 dc 0 ac 1
Idq    xdetq.det 0 dc 0 ac 1

.control
set noaskquit
op
alter vqp dc = v(ap)
alter vqn dc = v(an)
op
print v(xdet.det) v(xdet.dum) v(xdetq.det) v(xcmpq.gi) v(cqb) v(xcmpq.q2a) v(xcmpq.vr2)

* path: amplifier and detector, hold A against the dummy output
noise v(ha, xdet.dum) Idn dec 20 1e4 1e9
setplot previous
let path_uv = 1e6*sqrt(mean(onoise_spectrum^2*4*sin(pi*frequency*50e-9)^2*frequency)*length(frequency)*ln(10)/20)
print path_uv

* detector alone
noise v(hqa, xdetq.dum) Idq dec 20 1e4 1e9
setplot previous
let det_uv = 1e6*sqrt(mean(onoise_spectrum^2*4*sin(pi*frequency*50e-9)^2*frequency)*length(frequency)*ln(10)/20)
print det_uv

* Comparator, referred to its input by the gain at 10 MHz. Referring each
* frequency on its own would divide stage 2's noise by the falling gain
* above the band.
noise v(xcmpq.pa, xcmpq.pi) Vcqb dec 20 1e4 1e9
setplot previous
let cmp_gain = onoise_spectrum[60]/inoise_spectrum[60]
let cmp_uv = 1e6*sqrt(mean(onoise_spectrum^2*4*sin(pi*frequency*25e-9)^2*frequency)*length(frequency)*ln(10)/20)/cmp_gain
print cmp_gain cmp_uv
.endc
.end
