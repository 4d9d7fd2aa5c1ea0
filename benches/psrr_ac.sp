* ============================================================================
* psrr_ac.sp    Unchopped first-integrator PSRR, integrate phase
* ============================================================================
.include $ROOT/cells/integrator1.spice

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------
* VDDA and VDDD are one cell, so both carry the supply's AC source.
vdd    vdd   0     dc {vdd} ac 0
rdda   vdd   vdda  1m
rddd   vdd   vddd  1m
vrefp  rp    0     dc 0.75 ac 0
vrefn  rn    0     dc 0.25 ac 0
vcm    cm    0     0.5
rrefp  rp    vrefp 1k
rrefn  rn    vrefn 1k
rcm    cm    vcm   1k
vbsrc  bsrc  0     {vdd}
ibias  bsrc  ibias 50n
rbias  bsrc  ibias 100meg
xbias  ibias pb pc nb nc vcmi vdda 0 bias

* ----------------------------------------------------------------------------
* Integrate phase held, bit = 1, choppers straight
* ----------------------------------------------------------------------------
* Asserted phases and the bit follow VDDD, as the clock generator and
* comparator would drive them.
rph2   vddd  ph2   1k
rph2d  vddd  ph2d  1k
rph1b  vddd  ph1b  1k
rph1db vddd  ph1db 1k
rbit   vddd  bit   1k
rph1   ph1   0     1k
rph1d  ph1d  0     1k
rph2b  ph2b  0     1k
rph2db ph2db 0     1k
rbitb  bitb  0     1k
rchop  vddd  chop  1k
rchopb chopb 0     1k

* ----------------------------------------------------------------------------
* Integrator and its loads
* ----------------------------------------------------------------------------
vinp   sp    0     0.5
vinn   sn    0     0.5
rinp   sp    inp   10k
rinn   sn    inn   10k
xint   inp inn vrefp vrefn vcm vcmi y1p y1n y2p y2n bit bitb pb pc nb nc
+      ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db chop chopb vdda vdda vddd 0 0
+      integrator1
vy2p   y2p   0     0.5
vy2n   y2n   0     0.5

* Bench-only DC holds, open at 250 Hz: virtual grounds at VCMI, outputs at VCM
lva    xint.vg_a vcmi 1e9
lvb    xint.vg_b vcmi 1e9
lop    y1p   vcm   1e9
lon    y1n   vcm   1e9

.control
set num_threads=1
set wr_singlescale

alter vrefp ac = 0.5
alter vrefn ac = -0.5
ac dec 10 10 10k
let hout = v(y1p) - v(y1n)
wrdata psrr_ref.txt hout

alter vrefp ac = 0
alter vrefn ac = 0
alter vdd ac = 1
ac dec 10 10 10k
let hout = v(y1p) - v(y1n)
wrdata psrr_vdd.txt hout
.endc
.end
