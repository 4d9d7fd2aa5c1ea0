* ============================================================================
* psrr_lock.sp    Chained integrators, forced bits, supply ripple
* ============================================================================
.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/integrator2.spice

.param period = 62.5u
.param ripple = 30m
.param start  = {104 * period}

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------
* VDDA and VDDD are one cell. It carries a 30 mV peak, 250 Hz ripple from the
* rising CLK edge of clock 104 on, which leaves 0.87 V at ss_cold. The bias
* source stays quiet, because the bias current comes from outside the IP.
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
xbias  ibias pb pc nb nc vcmi vdda 0 bias

* ----------------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------------
vclk   ck    0     pulse(0 {vdd} 0 20n 20n {period / 2 - 20n} {period})
rclk   ck    clk   1k
xclk   clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db latch chop chopb vddd 0
+      clkgen

* ----------------------------------------------------------------------------
* Input and forced bits
* ----------------------------------------------------------------------------
* u = +1 against a 1 bit holds y1 still while the common-mode loops start up.
* Clock 16 then takes u = 1/2 - y1/a1, with y1 sampled at the end of clock 15,
* which puts y1 at -a1/2 and centres it for the alternating bits that follow.
* Off centre, y2 would ramp every clock. The held node needs its 1 TOhm,
* because the operating point is singular without a DC path there.
ey1    y1d   0     y1p y1n 1
bsamp  y1h   0     i = 1m * v(smp) * (v(y1h) - v(y1d))
cy1h   y1h   0     1p
ry1h   y1h   0     1t
vsmp   smp   0     pwl(0 0 {16 * period - 3u} 0 {16 * period - 2.98u} 1
+                      {16 * period - 1u} 1 {16 * period - 0.98u} 0)
vtrim  trim  0     pwl(0 0 {15.5 * period + 2u} 0 {15.5 * period + 2.1u} 1
+                      {16.5 * period + 2u} 1 {16.5 * period + 2.1u} 0)
vzero  zero  0     pwl(0 0 {16.5 * period + 2u} 0 {16.5 * period + 2.1u} 1)
binp   sp    0     v = 0.75 - 0.25 * v(zero) - (0.125 + 2 * v(y1h)) * v(trim)
binn   sn    0     v = 0.25 + 0.25 * v(zero) + (0.125 + 2 * v(y1h)) * v(trim)
rinp   sp    inp   10k
rinn   sn    inn   10k

* The bit is 1 up to clock 16 and in every even clock after it. It changes
* 100 ns after the falling CLK edge and swings on VDDD, as the comparator's
* latch would drive it.
vpat   pat   0     pulse(0 1 {period / 2 + 100n} 20n 20n {period - 20n}
+                        {2 * period})
vhold  hold  0     pwl(0 1 {17.5 * period + 100n} 1 {17.5 * period + 120n} 0)
bdout  ds    0     v = v(vddd) * max(v(pat), v(hold))
bdoutb dbs   0     v = v(vddd) * (1 - max(v(pat), v(hold)))
rdout  ds    dout  1k
rdoutb dbs   doutb 1k

* ----------------------------------------------------------------------------
* Integrators and the summer's load
* ----------------------------------------------------------------------------
* The Cg inputs of the first integrator are held at VCM, so the chain has no
* resonator.
xint1  inp inn vrefp vrefn vcm vcmi y1p y1n vcm vcm dout doutb pb pc nb nc
+      ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db chop chopb vdda vdda vddd 0 0
+      integrator1
xint2  y1p y1n vcm vcmi y2p y2n pb pc nb nc ph1 ph1b ph1d ph1db ph2 ph2b
+      ph2d ph2db chop chopb vdda vdda 0 integrator2
xsum   inp inn y1p y1n y2p y2n vcm sum_p sum_n ph1d ph1db ph2 ph2b ph2d ph2db
+      vdda 0 adder
xcmp   sum_p sum_n latch ph2 ph2d cmp cmpb vddd 0 comparator
ccmp   cmp   0     100f

* ----------------------------------------------------------------------------
* Start-up state
* ----------------------------------------------------------------------------
* Without these the operating point falls into the bias cell's off state with
* cmc near ground, and the common-mode loops take 40 clocks to recover.
.nodeset v(nb)=0.43 v(pb)=0.62 v(pc)=0.49 v(nc)=0.52 v(vcmi)=0.45
.ic v(y1p)=0.5 v(y1n)=0.5 v(y2p)=0.5 v(y2n)=0.5
.ic v(xint1.cmc)=0.43 v(xint2.cmc)=0.43
.ic v(xint1.vg_a)=0.45 v(xint1.vg_b)=0.45 v(xint2.vg_a)=0.45 v(xint2.vg_b)=0.45

.control
set num_threads=1
* KLU, but no device bypass, because bypass skips device updates smaller
* than the tolerance, and the ripple's effect is made of such updates.
option reltol=1e-3 klu
set wr_singlescale
set wr_vecnames
save y1p y1n y2p y2n dout inp inn vrefp vrefn vdda

* 40 settling clocks, 64 quiet clocks for the floor, then one ripple period
tran 1u 10.5m 0 1u
wrdata psrr_tran.txt v(y1p) v(y1n) v(y2p) v(y2n) v(dout) v(inp) v(inn)
+ v(vrefp) v(vrefn) v(vdda)
.endc
.end
