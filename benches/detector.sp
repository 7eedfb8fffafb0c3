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
.param pnext = -50

.param tedge = 100p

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

* ------------------------------------------------------------------------
* Carrier
* ------------------------------------------------------------------------

* Quad output resistance beside each side of the 2 GHz current. The
* amplitude follows lev (peak volts across the load) over zinv, which the
* control section sets to 1/|Z| from the AC run.
Rsp    rfp    0      5k
Rsn    rfn    0      5k
Vlev   lev    0      PWL(0 {va1} 450n {va1} {450n+tedge} {vb1} 500n {vb1}
+                        {500n+tedge} {va2} 600n {va2} {600n+tedge} {vb2}
+                        650n {vb2} {650n+tedge} {vn})
Vzinv  zinv   0      0

* Noise, an estimate: the in-phase part of the tap noise near 2 GHz, the
* part that the square law turns into baseband, rides on lev as seeded
* steps of 2 ns. Its size comes from the noise run of the network and the
* amplifier, with the modulator's own output noise added in power; the
* detector's and the comparator's own noise is not added.
Vnz    nz     0      dc 0 trrandom(2 2n 0.37n 1 0)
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
* Control
* ------------------------------------------------------------------------

* Eight clocks of wait, then two decisions of three clocks from 400 ns.
* The DC value of det_en holds the path on for the AC and noise runs.
Ven    ven    0      dc {vdd} PWL(0 0 {tedge} {vdd})
Vsa    vsa    0      PWL(0 0 400n 0 {400n+tedge} {vdd} 450n {vdd} {450n+tedge} 0
+                        550n 0 {550n+tedge} {vdd} 600n {vdd} {600n+tedge} 0)
Vsb    vsb    0      PWL(0 0 450n 0 {450n+tedge} {vdd} 500n {vdd} {500n+tedge} 0
+                        600n 0 {600n+tedge} {vdd} 650n {vdd} {650n+tedge} 0)
Vaz    vaz    0      PWL(0 0 450n 0 {450n+tedge} {vdd} 500n {vdd} {500n+tedge} 0
+                        600n 0 {600n+tedge} {vdd} 650n {vdd} {650n+tedge} 0)
Vla    vla    0      PWL(0 0 525n 0 {525n+tedge} {vdd} 550n {vdd} {550n+tedge} 0
+                        675n 0 {675n+tedge} {vdd} 700n {vdd} {700n+tedge} 0)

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
* benches/cm_drain.sp, the whole circuit with the LO switching, baseband
* idle at the top bench's offsets and codes fixed at I -4, Q +16, run at
* each corner with the sign-off's corner models (schematic):
*
*   corner     8 GHz            16 GHz
*   tt         0.816 mA  -115.1   0.807 mA   129.3
*   ss_cold    0.794 mA  -116.9   0.758 mA   125.8
*   ss_hot     0.820 mA  -124.3   0.705 mA   119.0
*   ff_hot     0.832 mA  -115.0   0.839 mA   131.3
*
* These runs were made while the transconductor, bias and DAC were still
* being resized. The same deck on revision 10bf87c gave 0.72 to 0.75 mA at
* 8 GHz and 0.70 to 0.81 mA at 16 GHz, with phases within 12 degrees of
* the table, so the larger figures above are kept.
*
* The modulator's own output noise at 2 GHz (pA/sqrt(Hz), differential,
* referred to the tap) comes from benches/detector_mixnoise.sp, the
* mixcore at idle with its LO held at the rails, against the same network:
* tt 18.5, ss_cold 17.0, ss_hot 19.0, ff_hot 19.8.
* It is a fixed figure because the mixcore in this deck's noise run would
* also sit in its transient. Any other supply and temperature take the tt
* figures.
op
let temp_c = v(tsense)
let vdd_v  = v(vdd)
set a8   = 0.816
set ph8  = -115.1
set a16  = 0.807
set ph16 = 129.3
set imix = 18.5
if vdd_v < 1.7
  if temp_c < 0
    set a8   = 0.794
    set ph8  = -116.9
    set a16  = 0.758
    set ph16 = 125.8
    set imix = 17.0
  else
    set a8   = 0.820
    set ph8  = -124.3
    set a16  = 0.705
    set ph16 = 119.0
    set imix = 19.0
  end
end
if vdd_v > 1.9
  set a8   = 0.832
  set ph8  = -115.0
  set a16  = 0.839
  set ph16 = 131.3
  set imix = 19.8
end

* tap noise referred to the 2 GHz drive, path on
noise v(ap,an) Iac lin 1 2e9 2e9

* network and amplifier at 2 GHz
save rfp rfn ap an
ac lin 401 1.5e9 2.5e9
let zd  = v(rfp)-v(rfn)
let zm  = mag(zd)
let zph = ph(-zd)
meas ac m_fres when zph=0
meas ac m_z find zm at=2e9
let tank_ghz = m_fres/1e9
let z_ohm    = m_z
let m_inz    = sqrt(mag(noise1.inoise_spectrum)^2 + ($imix*1e-12)^2)
let noise_nv = m_inz*m_z*1e9
print tank_ghz z_ohm noise_nv
alter vzinv dc = 1/m_z
alter vnzk dc = m_inz*m_z/sqrt(2e-9)
alter vk8  dc = $a8*1e-3
alter vp8  dc = $ph8*pi/180
alter vk16 dc = $a16*1e-3
alter vp16 dc = $ph16*pi/180

* power-up, wait and two decisions. A 30 ps maximum step moved the held
* differences of the four samples with the least margin in the CI run of
* revision 7271b5b (20 ps) by 0.11 to 0.43 mV, each decision the same, in
* about 80 % of the time.
save vdd ha hb cmp rfp rfn ap an i(vamp) i(vdet) i(vcmp)
tran 10p 701n 0 30p

* carrier and amplifier output, noise included; the output's DC offset
* is taken out before its rms
let vd = v(rfp)-v(rfn)
let vo = v(ap)-v(an)
meas tran m_rmsa rms vd from=250n to=450n
meas tran m_rmsb rms vd from=455n to=500n
meas tran m_dco avg vo from=250n to=450n
let vac = vo-m_dco
meas tran m_rmso rms vac from=250n to=450n
let pa_dbm  = 10*log10(m_rmsa^2/100/1m)
let pb_dbm  = 10*log10(m_rmsb^2/100/1m)
let gain_db = 20*log10(m_rmso/m_rmsa)

let hd = v(ha)-v(hb)
meas tran m_held1 find hd at=525n
meas tran m_held2 find hd at=675n
meas tran m_cmp1 find v(cmp) at=550n
meas tran m_cmp2 find v(cmp) at=700n
meas tran m_vdd avg v(vdd) from=0 to=700n

meas tran m_iamp avg i(vamp) from=300n to=400n
meas tran m_idet avg i(vdet) from=300n to=400n
meas tran m_icmp avg i(vcmp) from=400n to=550n

* cmp is read only within 10 % of a rail; otherwise correct stays
* unprinted and the row fails
let lo = 0.1*m_vdd
let hi = 0.9*m_vdd
let valid = 1
if (m_cmp1 > lo) & (m_cmp1 < hi)
  let valid = 0
end
if (m_cmp2 > lo) & (m_cmp2 < hi)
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
print held_ab_mv held_ba_mv gain_db pa_dbm pb_dbm amp_ma det_ma cmp_ma
.endc

.end
