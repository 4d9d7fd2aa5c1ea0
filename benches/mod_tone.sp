* ============================================================================
* mod_tone.sp    Whole modulator, -4 dBFS tone record
* ============================================================================
.include $ROOT/cells/modulator.spice

.param period = 62.5u
.param fin    = 78.125
.param amp    = {0.5 * 0.5 * pwr(10, -4 / 20)}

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

* The default reltol of 1e-3 with the KLU solver and device bypass is the
* cheapest setting whose loop residual in the tolerance study stays within
* twice that of reltol = 1e-5.
option reltol=1e-3 klu bypass=1
save dout inp inn vrefp vrefn clk xmod.ph2d xmod.chop
tran 1u 68.016m 0 1u
let ph2d = v(xmod.ph2d)
let chop = v(xmod.chop)
set wr_singlescale
set wr_vecnames
wrdata dout.txt v(dout) v(inp) v(inn) v(vrefp) v(vrefn) v(clk) ph2d chop
.endc
.end
