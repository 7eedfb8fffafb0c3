dac bench: caldac code sweep with its outputs at the common-source plateau
* ------------------------------------------------------------------------
* dac.sp   caldac transfer over all 63 signed codes
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------

Vdd     vdd     0   {vdd}

Iref    iref    0   20u
Rref    iref    0   10Meg
Vdet    det_en  0   0

Xbias   vdd 0 iref det_en ib_gmi ib_gmq ib ib_dacq ibc ib_casq
+       ib_amp ib_det ib_cmp bias

* unused bias outputs into diodes like those of their blocks
XLgi    ib_gmi  ib_gmi  0 0 sky130_fd_pr__nfet_01v8 w=18.9 l=0.5 nf=1
+ ad=5.481 as=5.481 pd=38.38 ps=38.38
XLgq    ib_gmq  ib_gmq  0 0 sky130_fd_pr__nfet_01v8 w=18.9 l=0.5 nf=1
+ ad=5.481 as=5.481 pd=38.38 ps=38.38
XLdq    ib_dacq ib_dacq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XLcq    ib_casq ib_casq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XLa     ib_amp  ib_amp  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XLd     ib_det  ib_det  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XLc     ib_cmp  ib_cmp  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------
* Code inputs, 1 kohm logic drivers
* ------------------------------------------------------------------------

Vb0     b0d     0   0
Vb1     b1d     0   0
Vb2     b2d     0   0
Vb3     b3d     0   0
Vb4     b4d     0   0
Vsgn    sgnd    0   0
Rb0     b0d     b0  1k
Rb1     b1d     b1  1k
Rb2     b2d     b2  1k
Rb3     b3d     b3  1k
Rb4     b4d     b4  1k
Rsgn    sgnd    sgn 1k

* ------------------------------------------------------------------------
* DAC, outputs held at the common-source plateau
* ------------------------------------------------------------------------

* every current that the DAC draws, bias lines and outputs included,
* leaves through its ground pin, so Vgnd reads its share of the supply
Xdac    vdd dacvss ib ibc b0 b1 b2 b3 b4 sgn outl outr caldac
Vgnd    dacvss  0   0

* Plateau of the quads' common sources with the LO at a rail and the
* baseband at its common mode, from the headroom study at each corner
Bvcs    vcs     0   V = {vdd} > 1.9 ? 1.211 : ({vdd} > 1.7 ? 0.967 : (temper < 0 ? 0.733 : 0.750))
Voutl   outl    vcs 0 ac 1
Voutr   outr    vcs 0

* ------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------

.control
op
let vhigh = v(vdd)
set sweep = $curplot

let codes  = vector(63) - 31
let idiffs = vector(63)
let index  = 0

while index lt 63
  let code      = codes[index]
  let magnitude = abs(code)
  alter vb0  dc = vhigh * (magnitude % 2)
  alter vb1  dc = vhigh * (floor(magnitude / 2) % 2)
  alter vb2  dc = vhigh * (floor(magnitude / 4) % 2)
  alter vb3  dc = vhigh * (floor(magnitude / 8) % 2)
  alter vb4  dc = vhigh * (floor(magnitude / 16) % 2)
  alter vsgn dc = vhigh * (code lt 0)
  op

  * Idiff is the current sunk from outl less that sunk from outr
  let idiff = i(voutr) - i(voutl)
  set point = $curplot
  setplot $sweep
  let idiffs[index] = {$point}.idiff
  destroy $point
  let index = index + 1
end

setscale idiffs codes
wrdata dac_codes.txt idiffs

* DAC current at code +31
op
let supply_ua = i(vgnd) * 1e6
print supply_ua
let plateau_v = v(vcs)
print plateau_v

* smallest cascode margin over Vdsat, every bit steered to either side
let margins = vector(5)
let margins[0] = @m.xdac.xc0.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xc0.msky130_fd_pr__nfet_01v8[vdsat]
let margins[1] = @m.xdac.xc1.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xc1.msky130_fd_pr__nfet_01v8[vdsat]
let margins[2] = @m.xdac.xc2.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xc2.msky130_fd_pr__nfet_01v8[vdsat]
let margins[3] = @m.xdac.xc3.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xc3.msky130_fd_pr__nfet_01v8[vdsat]
let margins[4] = @m.xdac.xc4.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xc4.msky130_fd_pr__nfet_01v8[vdsat]
let plus_low = minimum(margins)
set plus_low = "$&plus_low"
let supply_v = v(vdd)
alter vsgn dc = supply_v
op
let margins = vector(5)
let margins[0] = @m.xdac.xc0.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xc0.msky130_fd_pr__nfet_01v8[vdsat]
let margins[1] = @m.xdac.xc1.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xc1.msky130_fd_pr__nfet_01v8[vdsat]
let margins[2] = @m.xdac.xc2.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xc2.msky130_fd_pr__nfet_01v8[vdsat]
let margins[3] = @m.xdac.xc3.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xc3.msky130_fd_pr__nfet_01v8[vdsat]
let margins[4] = @m.xdac.xc4.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xc4.msky130_fd_pr__nfet_01v8[vdsat]
let cascode_mv = 1000 * minimum(margins)
let plus_low = $plus_low
if plus_low < minimum(margins)
  let cascode_mv = 1000 * plus_low
end
print cascode_mv
alter vsgn dc = 0

* outl capacitance at 4 GHz, code +31 steers every unit to outl
ac lin 1 4e9 4e9
let cout_ff = -imag(i(voutl)) / (2 * pi * 4e9) * 1e15
print cout_ff
.endc

.end
