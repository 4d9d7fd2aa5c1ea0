* ============================================================================
* supply.sp    Whole-modulator supply current at idle
* ============================================================================
.include $ROOT/cells/modulator.spice

.param period = 62.5u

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
* Idle inputs and clock
* ----------------------------------------------------------------------------
vinp   sp    0     0.5
vinn   sn    0     0.5
rinp   sp    inp   10k
rinn   sn    inn   10k
vclk   ck    0     pulse(0 {vdd} 0 20n 20n {period / 2 - 20n} {period})
rclk   ck    clk   1k

xmod   inp inn vrefp vrefn vcm ibias clk dout vdda vddd 0 0 modulator
cdout  dout  0     100f

.control
set num_threads=1

* The default reltol of 1e-3 with the KLU solver and device bypass is the
* cheapest setting whose loop residual in the tolerance study stays within
* twice that of reltol = 1e-5.
option reltol=1e-3 klu bypass=1
save vdda#branch vddd#branch vbsrc#branch vrefp#branch vrefn#branch vcm#branch
+    dout clk xmod.ph2d xmod.chop

* 16 clocks to settle, current averaged over the next 32
tran 1u 3m 0 1u
meas tran ia avg i(vdda)  from=1m to=3m
meas tran id avg i(vddd)  from=1m to=3m
meas tran ib avg i(vbsrc) from=1m to=3m
meas tran ip avg i(vrefp) from=1m to=3m
meas tran in avg i(vrefn) from=1m to=3m
meas tran ic avg i(vcm)   from=1m to=3m

let idd_ua   = -(ia + id) * 1e6
let idda_ua  = -ia * 1e6
let iddd_ua  = -id * 1e6
let ibias_na = -ib * 1e9
let iref_na  = (abs(ip) + abs(in) + abs(ic)) * 1e9
echo "idd_ua = $&idd_ua"
echo "idda_ua = $&idda_ua"
echo "iddd_ua = $&iddd_ua"
echo "ibias_na = $&ibias_na"
echo "iref_na = $&iref_na"

* Chop slips and DOUT glitches, counted by the post script
set wr_singlescale
set wr_vecnames
let ph2d = v(xmod.ph2d)
let chop = v(xmod.chop)
wrdata supply_clock.txt v(dout) v(clk) ph2d chop
.endc
.end
