* ============================================================================
* mod_dc.sp    Whole modulator at plus and minus half scale
* ============================================================================
.include $ROOT/cells/modulator.spice

.param period = 62.5u
.param half   = 0.125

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
* Inputs and clock
* ----------------------------------------------------------------------------
* The pins sit at VCM +/- 0.125 V, u = +0.5 in the first run. The second run
* swaps them.
vinp   sp    0     {0.5 + half}
vinn   sn    0     {0.5 - half}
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
set wr_singlescale
set wr_vecnames
save dout inp inn vrefp vrefn clk xmod.ph2d xmod.chop xmod.y1p xmod.y1n xmod.y2p
+    xmod.y2n

* 32 settling clocks (2 ms, the start-up limit), then 256 counted, each bit
* read 1 us before the next rising CLK edge by the post script. y1 and y2
* serve the model's testbench, which runs this deck too. The raw time points
* are written, because the decision window is checked against edges that a
* 1 us grid would blur.
tran 1u 18.016m 0 1u
let ph2d = v(xmod.ph2d)
let chop = v(xmod.chop)
let y1 = v(xmod.y1p) - v(xmod.y1n)
let y2 = v(xmod.y2p) - v(xmod.y2n)
wrdata dc_pos.txt v(dout) v(inp) v(inn) v(vrefp) v(vrefn) v(clk) ph2d y1 y2 chop

alter vinp dc = 0.375
alter vinn dc = 0.625
tran 1u 18.016m 0 1u
let ph2d = v(xmod.ph2d)
let chop = v(xmod.chop)
let y1 = v(xmod.y1p) - v(xmod.y1n)
let y2 = v(xmod.y2p) - v(xmod.y2n)
wrdata dc_neg.txt v(dout) v(inp) v(inn) v(vrefp) v(vrefn) v(clk) ph2d y1 y2 chop
.endc
.end
