psrr: whole modulator in closed loop at u = 0 with supply ripple
* ============================================================================
* psrr.sp    Closed-loop supply ripple record at zero input
* ============================================================================
.include $ROOT/cells/modulator.spice

.param period = 62.5u
.param ripple = 30m
.param start  = {112 * period}

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------
* VDDA and VDDD are one cell. It carries a 30 mV peak, 250 Hz ripple from the
* rising CLK edge of clock 112 on, after 48 settling clocks and 64 quiet
* ones. The bias current comes from outside the IP and stays quiet.
vcell  cell  0     sin({vdd} {ripple} 250 {start})
rdda   cell  vdda  1m
rddd   cell  vddd  1m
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
* Both pins sit at VCM, the channel's working point.
vin    sin   0     0.5
rinp   sin   inp   10k
rinn   sin   inn   10k
vclk   ck    0     pulse(0 {vdd} 0 20n 20n {period / 2 - 20n} {period})
rclk   ck    clk   1k

* ----------------------------------------------------------------------------
* Modulator and its loads
* ----------------------------------------------------------------------------
xmod   inp inn vrefp vrefn vcm ibias clk dout vdda vddd 0 0 modulator
cdout  dout  0     100f

.control
set num_threads=1
* KLU, but no device bypass, because bypass skips device updates smaller
* than the tolerance, and the ripple's effect is made of such updates.
option reltol=1e-3 klu
set wr_singlescale
set wr_vecnames
save dout inp inn vrefp vrefn vdda clk xmod.ph2d xmod.chop xmod.y1p xmod.y1n
+    xmod.y2p xmod.y2n

* 48 settling clocks, 64 quiet clocks for the floor, then one ripple period
tran 1u 11.0m 0 1u
let ph2d = v(xmod.ph2d)
let chop = v(xmod.chop)
let y1 = v(xmod.y1p) - v(xmod.y1n)
let y2 = v(xmod.y2p) - v(xmod.y2n)
wrdata psrr_tran.txt v(dout) v(inp) v(inn) v(vrefp) v(vrefn) v(vdda) v(clk)
+ ph2d chop y1 y2
.endc
.end
