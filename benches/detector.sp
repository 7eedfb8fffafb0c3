* GUSTIQ detector path bench
* ------------------------------------------------------------------------
* detector.sp   detector path deciding two carriers 2 dB apart
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Levels and timing
* ------------------------------------------------------------------------

* carrier in dBm across the 100 ohm load: decision 1 (A, B), decision 2
* (A, B), and the probe that follows decision 2
.param pa1   = -49
.param pb1   = -51
.param pa2   = -51
.param pb2   = -49
.param pnext = -45

* The first decision's probe-A clock starts at tw, after eight clocks of
* wait. Each later clock is 50 ns.
.param tw    = 400n
.param tedge = 100p
.csparam tw = {tw}

* peak differential voltage for each level
.param va1 = {sqrt(0.2*pwr(10, pa1/10))}
.param vb1 = {sqrt(0.2*pwr(10, pb1/10))}
.param va2 = {sqrt(0.2*pwr(10, pa2/10))}
.param vb2 = {sqrt(0.2*pwr(10, pb2/10))}
.param vn  = {sqrt(0.2*pwr(10, pnext/10))}

* ------------------------------------------------------------------------
* Supply, one meter per block
* ------------------------------------------------------------------------

Vdd    vdd    0      {vdd}
Vamp   vdd    vdda   0
Vdet   vdd    vddd   0
Vcmp   vdd    vddc   0

* ------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------

Iref   iref   0      20u
Rref   iref   0      10Meg
Xbias  vdd 0 iref en ibgi ibgq ibdi ibdq ibci ibcq iba ibd ibc bias

* unused outputs
XLgi   ibgi   ibgi   0  0  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLgq   ibgq   ibgq   0  0  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdi   ibdi   ibdi   0  0  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdq   ibdq   ibdq   0  0  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLci   ibci   ibci   0  0  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLcq   ibcq   ibcq   0  0  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------
* Output network
* ------------------------------------------------------------------------

* the top level's network: coil, the tuning capacitor split a side to
* ground, and the next stage, 50 ohm a side to a decoupled centre
Xcoil  rfp    rfn    vdd    coil
XCtp   rfp    0      sky130_fd_pr__cap_mim_m3_1 w=31.11 l=31.11
XCtn   rfn    0      sky130_fd_pr__cap_mim_m3_1 w=31.11 l=31.11
Rloadp rfp    tc     50
Rloadn rfn    tc     50
Ctc    tc     0      10p

* Drain capacitance of the two switching quads, an estimate. At tt the
* network with the mixcore itself (idle, LO held at the rails) in its
* place resonated 8 MHz higher.
Cqp    rfp    0      100f
Cqn    rfn    0      100f

* detector tap wiring, as in the top level
Cwtp   rfp    0      14f
Cwtn   rfn    0      14f

* ------------------------------------------------------------------------
* Carrier
* ------------------------------------------------------------------------

* Quad output resistance beside each side of the 2 GHz current. The
* amplitude follows lev (peak volts across the load) over zinv, which the
* control section sets to 1/|Z| from the AC run.
Rsp    rfp    0      5k
Rsn    rfn    0      5k

* The next probe's carrier arrives with the rising edge that starts the
* latch clock.
Vlev   lev    0      PWL(0 {va1} {tw+50n} {va1} {tw+50n+tedge} {vb1}
+                        {tw+100n} {vb1} {tw+100n+tedge} {va2}
+                        {tw+150n} {va2} {tw+150n+tedge} {vb2}
+                        {tw+200n} {vb2} {tw+200n+tedge} {vn})
Vzinv  zinv   0      0

* Noise, an estimate: the in-phase part of the tap noise near 2 GHz, the
* part that the square law turns into baseband, rides on lev as seeded
* steps of 2 ns. Its size comes from the noise run of the network and the
* amplifier, with the modulator's own output noise added in power. The
* detector's and the comparator's own noise enter at det (below).
Vnz    nz     0      dc 0 trrandom(2 2n {tw-249.63n} 1 0)
Vnzk   nzk    0      0

Bcp    rfp    0      I = (v(lev) + v(nz)*v(nzk))*v(zinv)*sin(4e9*pi*time)
Bcn    rfn    0      I = -(v(lev) + v(nz)*v(nzk))*v(zinv)*sin(4e9*pi*time)

* ------------------------------------------------------------------------
* Common mode of the two quads
* ------------------------------------------------------------------------

* The quads' common sources ripple at twice the LO, and with I and Q a
* quarter period apart the drains draw a common-mode current at 8 and
* 16 GHz, the same on both sides. The control section sets amplitude and
* phase for the corner; phase is taken from the I LO's rising edge.
Vk8    k8     0      0
Vp8    p8     0      0
Vk16   k16    0      0
Vp16   p16    0      0
Bcmp   rfp    0      I = v(k8)*sin(16e9*pi*time + v(p8)) + v(k16)*sin(32e9*pi*time + v(p16))
Bcmn   rfn    0      I = v(k8)*sin(16e9*pi*time + v(p8)) + v(k16)*sin(32e9*pi*time + v(p16))

* temperature, read by the control section to pick the corner
Btemp  tsense 0      V = temper
Iac    rfp    rfn    dc 0 ac 1

* ------------------------------------------------------------------------
* Detector path
* ------------------------------------------------------------------------

Xamp   vdda   0  iba  rfp  rfn  ap  an  rfamp
Xdet   vddd   0  ibd  ap   an   sa  sb  ha  hb  detector
Xcmp   vddc   0  ibc  ha   hb   az  la  cmp  comparator

* logic input that reads cmp
Ccmp   cmp    0      5f

* ------------------------------------------------------------------------
* Level and noise probes
* ------------------------------------------------------------------------

* Copies of a pre-amplifier tail unit and of the detector cascode, each
* on its original's node voltages through followers, give saturation
* voltages by name at the operating point, since the originals are
* renumbered once drawn. The series resistors keep the followers and the
* copies' capacitance from forming a loop that stalls the transient, and
* change neither saturation voltage.
Etg    rtg    0      xcmp.pb   0  1
Etd    rtd    0      xcmp.t1   0  1
Rtg    rtg    rtgx   1k
Rtd    rtd    rtdx   1k
XRt    rtdx   rtgx   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
Ecg    rcg    0      xdet.cg   0  1
Ecs    rcs    0      xdet.sd   0  1
Ecd    rcd    0      xdet.det  0  1
Rcg    rcg    rcgx   1k
Rcd    rcd    rcdx   1k
XRc    rcdx   rcgx   rcs    0    sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58

* The square-law gates float while either sample is taken. These leaks
* give them their DC level in the operating point of the noise run, with
* a time constant of 33 us, far beyond the transient.
Rkp    xdet.gp   xdet.gb   100Meg
Rkn    xdet.gn   xdet.gb   100Meg
Rkdp   xdet.gdp  xdet.gb   100Meg
Rkdn   xdet.gdn  xdet.gb   100Meg

* Own noise of the square-law stage and the pre-amplifier, an estimate:
* seeded steps of 2 ns of current into det, sized so that the held
* difference carries the rms that the noise study gives (below).
Idn    xdet.det  0      dc 0 ac 1
Vnd    nd     0      dc 0 trrandom(2 2n {tw-249.63n} 1 0)
Vndk   ndk    0      0
Bnd    xdet.det  0   I = v(nd)*v(ndk)

* ------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------

* Two decisions of two clocks from tw. In each, sample A takes the second
* half of the probe-A clock and sample B the whole probe-B clock, with
* auto-zero in its first half. The latch takes the first half of the next
* clock, and the next sample A starts only when it falls. The DC value of
* det_en holds the path on for the operating point, AC and noise runs, and
* those of samp_a and samp_b hold both capacitors on det there.
Ven    ven    0      dc {vdd} PWL(0 0 {tedge} {vdd})
Vsa    vsa    0      dc {vdd} PWL(0 0 {tw+25n} 0 {tw+25n+tedge} {vdd}
+                        {tw+50n} {vdd} {tw+50n+tedge} 0
+                        {tw+125n} 0 {tw+125n+tedge} {vdd}
+                        {tw+150n} {vdd} {tw+150n+tedge} 0
+                        {tw+225n} 0 {tw+225n+tedge} {vdd})
Vsb    vsb    0      dc {vdd} PWL(0 0 {tw+50n} 0 {tw+50n+tedge} {vdd}
+                        {tw+100n} {vdd} {tw+100n+tedge} 0
+                        {tw+150n} 0 {tw+150n+tedge} {vdd}
+                        {tw+200n} {vdd} {tw+200n+tedge} 0)
Vaz    vaz    0      PWL(0 0 {tw+50n} 0 {tw+50n+tedge} {vdd}
+                        {tw+75n} {vdd} {tw+75n+tedge} 0
+                        {tw+150n} 0 {tw+150n+tedge} {vdd}
+                        {tw+175n} {vdd} {tw+175n+tedge} 0)
Vla    vla    0      PWL(0 0 {tw+100n} 0 {tw+100n+tedge} {vdd}
+                        {tw+125n} {vdd} {tw+125n+tedge} 0
+                        {tw+200n} 0 {tw+200n+tedge} {vdd}
+                        {tw+225n} {vdd} {tw+225n+tedge} 0)

Ren    ven    en     1k
Rsa    vsa    sa     1k
Rsb    vsb    sb     1k
Raz    vaz    az     1k
Rla    vla    la     1k

* ------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------

.control
set noaskquit
option noinit

* ------------------------------------------------------------------------
* Corner figures
* ------------------------------------------------------------------------

* The quads' common-mode drain current (peak mA, degrees) comes from
* studies/cm_drain.sp, the whole circuit with the LO switching, baseband
* idle at the top bench's offsets and codes fixed at I -4, Q +16, run at
* each corner with the sign-off's corner models on the merged extraction
* of the mixer core (make study-cm-drain at revision a8812da, with the
* top level's wire loads):
*
*   corner     8 GHz            16 GHz
*   tt         0.829 mA  -131.6   0.642 mA   104.3
*   ss_cold    0.787 mA  -131.3   0.605 mA   104.7
*   ss_hot     0.791 mA  -137.6   0.566 mA   101.2
*   ff_hot     0.857 mA  -132.3   0.672 mA   104.5
*
* The table before, from the schematic core while the transconductor,
* bias and DAC were still being resized, had 0.79 to 0.83 mA at 8 GHz and
* 0.71 to 0.84 mA at 16 GHz, with phases 13 to 27 degrees away from these.
*
* The own noise of the square-law stage and of the comparator (uV rms on
* the held difference, an estimate) comes from studies/detector_noise.sp,
* make study-detector-noise at each corner at revision 343a7f6, schematic
* blocks without mismatch:
*
*   corner     detector   comparator
*   tt         556        328
*   ss_cold    394        1010
*   ss_hot     523        418
*   ff_hot     627        363
*
* The modulator's own output noise at 2 GHz (pA/sqrt(Hz), differential,
* referred to the tap) comes from studies/detector_mixnoise.sp, the
* mixcore at idle with its LO held at the rails, against the same network:
* tt 18.5, ss_cold 17.0, ss_hot 19.0, ff_hot 19.8.
* It is a fixed figure because the mixcore in this deck's noise run would
* also sit in its transient. Any other supply and temperature take the tt
* figures.
op
let temp_c = v(tsense)
let vdd_v  = v(vdd)
set a8   = 0.829
set ph8  = -131.6
set a16  = 0.642
set ph16 = 104.3
set imix = 18.5
set udet = 556
set ucmp = 328
if vdd_v < 1.7
  if temp_c < 0
    set a8   = 0.787
    set ph8  = -131.3
    set a16  = 0.605
    set ph16 = 104.7
    set imix = 17.0
    set udet = 394
    set ucmp = 1010
  else
    set a8   = 0.791
    set ph8  = -137.6
    set a16  = 0.566
    set ph16 = 101.2
    set imix = 19.0
    set udet = 523
    set ucmp = 418
  end
end
if vdd_v > 1.9
  set a8   = 0.857
  set ph8  = -132.3
  set a16  = 0.672
  set ph16 = 104.5
  set imix = 19.8
  set udet = 627
  set ucmp = 363
end

* ------------------------------------------------------------------------
* Quiet levels
* ------------------------------------------------------------------------

* no carrier, both samples on det; the margins take the saturation
* voltages of the copies
let quiet   = v(xdet.det)
let ceiling = 1e3*(v(vdd) - v(xcmp.t1) - @m.xrt.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vdsatc  = @m.xrc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set quiet   = "$&quiet"
set ceiling = "$&ceiling"
set vdsatc  = "$&vdsatc"

* the copies take no part in the transient
alter @etg[gain] = 0
alter @etd[gain] = 0
alter @ecg[gain] = 0
alter @ecs[gain] = 0
alter @ecd[gain] = 0

* ------------------------------------------------------------------------
* Noise estimates
* ------------------------------------------------------------------------

* tap noise referred to the 2 GHz drive, path on
noise v(ap,an) Iac lin 1 2e9 2e9
let m_in2g = mag(noise1.inoise_spectrum)
set in2g = "$&m_in2g"

* Baseband noise on the held difference, hold A on det against the dummy
* output. The held difference weights each frequency by 4 sin^2(pi f dt)
* for samples dt = 50 ns apart. path_noise_uv is everything that the
* noise run sees there, including the amplifier's own baseband noise,
* which reaches the floating square-law gates and is not injected. zhold
* is the same integral for a unit current into det.
noise v(ha, xdet.dum) Idn dec 20 1e4 1e9
setplot noise2
let weight = 4*sin(pi*frequency*50e-9)^2
let path_noise_uv = 1e6*sqrt(mean(onoise_spectrum^2*weight*frequency)*length(frequency)*ln(10)/20)
let zhold = sqrt(mean((onoise_spectrum/inoise_spectrum)^2*weight*frequency)*length(frequency)*ln(10)/20)
set upath = "$&path_noise_uv"
set zh = "$&zhold"

* network and amplifier at 2 GHz
save rfp rfn ap an
ac lin 101 1.5e9 2.5e9
let zd  = v(rfp)-v(rfn)
let zm  = mag(zd)
let zph = ph(-zd)
meas ac m_fres when zph=0
meas ac m_z find zm at=2e9
let tank_ghz = m_fres/1e9
let z_ohm    = m_z
let m_inz    = sqrt($in2g^2 + ($imix*1e-12)^2)
let noise_nv = m_inz*m_z*1e9
let path_noise_uv = $upath
let own_noise_uv  = sqrt($udet^2 + $ucmp^2)
print tank_ghz z_ohm noise_nv path_noise_uv own_noise_uv
alter vzinv dc = 1/m_z
alter vnzk dc = m_inz*m_z/sqrt(2e-9)
alter vndk dc = own_noise_uv*1e-6/$zh/sqrt(2*2e-9)
alter vk8  dc = $a8*1e-3
alter vp8  dc = $ph8*pi/180
alter vk16 dc = $a16*1e-3
alter vp16 dc = $ph16*pi/180

* ------------------------------------------------------------------------
* Power-up, wait and two decisions
* ------------------------------------------------------------------------

* A 30 ps maximum step moved the held differences of the four samples
* with the least margin in the CI run of revision 7271b5b (20 ps) by 0.11
* to 0.43 mV, each decision the same, in about 80 % of the time.
let t0 = tw
set t0   = "$&t0"
let tt = t0 + 250n
set tend = "$&tt"
let tt = t0 - 100n
set ta   = "$&tt"
let tt = t0 + 55n
set tb   = "$&tt"
let tt = t0 + 49.5n
set ts1  = "$&tt"
let tt = t0 + 100n
set tl1  = "$&tt"
let tt = t0 + 110n
set tv1  = "$&tt"
let tt = t0 + 124n
set tf1  = "$&tt"
let tt = t0 + 149.5n
set tk1  = "$&tt"
let tt = t0 + 150n
set tm2  = "$&tt"
let tt = t0 + 200n
set tl2  = "$&tt"
let tt = t0 + 210n
set tv2  = "$&tt"
let tt = t0 + 224n
set tf2  = "$&tt"
let tt = t0 + 249.5n
set tk2  = "$&tt"
save vdd ha hb cmp rfp rfn ap an xdet.det xdet.sd xdet.dum i(vamp) i(vdet) i(vcmp)
tran 10p $tend 0 30p

* carrier and amplifier output, noise included; the output's DC offset
* is taken out before its rms
let vd = v(rfp)-v(rfn)
let vo = v(ap)-v(an)
meas tran m_rmsa rms vd from=$ta to=$t0
meas tran m_rmsb rms vd from=$tb to=$tl1
meas tran m_dco avg vo from=$ta to=$t0
let vac = vo-m_dco
meas tran m_rmso rms vac from=$ta to=$t0
let pa_dbm  = 10*log10(m_rmsa^2/100/1m)
let pb_dbm  = 10*log10(m_rmsb^2/100/1m)
let gain_db = 20*log10(m_rmso/m_rmsa)

* held difference as each latch rises, and the charge on hold A (its
* voltage against the dummy output) until just before the latch falls,
* while the next probe's carrier is already on det
let hd = v(ha)-v(hb)
let qa = v(ha)-v(xdet.dum)
meas tran m_held1 find hd at=$tl1
meas tran m_held2 find hd at=$tl2
meas tran m_ha1 find qa at=$tl1
meas tran m_ha2 find qa at=$tl2
meas tran m_hf1 find qa at=$tf1
meas tran m_hf2 find qa at=$tf2
let hold_a_drift_mv = 1e3*abs(m_hf1 - m_ha1)
if abs(m_hf2 - m_ha2) > abs(m_hf1 - m_ha1)
  let hold_a_drift_mv = 1e3*abs(m_hf2 - m_ha2)
end

* cmp 10 ns after each latch rises, and just before the edge at which
* the logic takes it
meas tran m_cmpv1 find v(cmp) at=$tv1
meas tran m_cmpv2 find v(cmp) at=$tv2
meas tran m_cmp1 find v(cmp) at=$tk1
meas tran m_cmp2 find v(cmp) at=$tk2
meas tran m_vdd avg v(vdd) from=0 to=$tend

* cascode at the end of the -49 dBm sample A of decision 1
let vdsc = v(xdet.det) - v(xdet.sd)
meas tran m_vdsc find vdsc at=$ts1
let cascode_margin_mv = 1e3*(m_vdsc - $vdsatc)

meas tran m_iamp avg i(vamp) from=$ta to=$t0
meas tran m_idet avg i(vdet) from=$ta to=$t0
meas tran m_icmp avg i(vcmp) from=$t0 to=$tm2

* cmp is read only within 10 % of a rail, and must read the same 10 ns
* after the latch rises as at the edge; otherwise correct stays unprinted
* and the row fails
let lo = 0.1*m_vdd
let hi = 0.9*m_vdd
let valid = 1
if (m_cmp1 > lo) & (m_cmp1 < hi)
  let valid = 0
end
if (m_cmp2 > lo) & (m_cmp2 < hi)
  let valid = 0
end
if abs(m_cmpv1 - m_cmp1) > (0.5*m_vdd)
  let valid = 0
end
if abs(m_cmpv2 - m_cmp2) > (0.5*m_vdd)
  let valid = 0
end

* decision 1 should give 1, decision 2 should give 0
let sign1 = -1
if m_cmp1 > (0.5*m_vdd)
  let sign1 = 1
end
let sign2 = 1
if m_cmp2 > (0.5*m_vdd)
  let sign2 = -1
end
let held_ab_mv = -m_held1*1e3
let held_ba_mv = m_held2*1e3
let margin_mv  = abs(held_ab_mv)*sign1
let second     = abs(held_ba_mv)*sign2
if second < margin_mv
  let margin_mv = second
end
let correct = (sign1 + 1)/2 + (sign2 + 1)/2

if valid > 0
  print correct margin_mv
end

let amp_ma = m_iamp*1e3
let det_ma = m_idet*1e3
let cmp_ma = m_icmp*1e3
print held_ab_mv held_ba_mv hold_a_drift_mv gain_db pa_dbm pb_dbm amp_ma det_ma cmp_ma
let det_quiet_v      = $quiet
let preamp_margin_mv = $ceiling
print det_quiet_v preamp_margin_mv cascode_margin_mv
.endc

.end
