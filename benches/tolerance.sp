* ============================================================================
* tolerance.sp    Whole-modulator record for the tolerance study
* ============================================================================
.include $ROOT/cells/modulator.spice

.param period = 62.5u
.param fin    = 78.125
.param amp    = {0.5 * 0.5 * pwr(10, -4 / 20)}
.param rtol   = 1e-4
.param ttol   = 7
.param tmax   = 1u
.param ctol   = 1e-14
.param byp    = 1
.csparam rtol = {rtol}
.csparam ttol = {ttol}
.csparam tmax = {tmax}
.csparam ctol = {ctol}
.csparam byp  = {byp}

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vdda   vdda  0     {vdd}
vddd   vddd  0     {vdd}
vrefp  rp    0     0.75
vrefn  rn    0     0.25
vcm    cm    0     0.5
rrefp  rp    vrefp 1k
rrefn  rn    vrefn 1k
rcm    cm    vcm   1k
vbsrc  bsrc  0     {vdd}
ibias  bsrc  ibias 50n
rbias  bsrc  ibias 100meg

* ----------------------------------------------------------------------------
* Tone and clock
* ----------------------------------------------------------------------------
vinp   sp    0     sin(0.5 {amp}  {fin})
vinn   sn    0     sin(0.5 {-amp} {fin})
rinp   sp    inp   10k
rinn   sn    inn   10k
vclk   ck    0     pulse(0 {vdd} 0 20n 20n {period / 2 - 20n} {period})
rclk   ck    clk   1k

* ----------------------------------------------------------------------------
* Modulator and its loads
* ----------------------------------------------------------------------------
xmod   inp inn vrefp vrefn vcm ibias clk dout vdda vddd 0 0 modulator
cdout  dout  0     100f

.control
set num_threads=1
option reltol=$&rtol trtol=$&ttol chgtol=$&ctol klu bypass=$&byp
set wr_singlescale
set wr_vecnames
save dout clk inp inn vrefp vrefn xmod.ph2d xmod.chop xmod.y1p xmod.y1n xmod.y2p
+    xmod.y2n

* 64 settling clocks, then 256 fitted, each closed by a sample 1 us before
* the rising CLK edge
tran 1u 20.08m 0 $&tmax
let y1 = v(xmod.y1p) - v(xmod.y1n)
let y2 = v(xmod.y2p) - v(xmod.y2n)
let ph2d = v(xmod.ph2d)
let chop = v(xmod.chop)
wrdata states.txt v(dout) v(clk) v(inp) v(inn) v(vrefp) v(vrefn) y1 y2 ph2d chop
rusage time
.endc
.end
