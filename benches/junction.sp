* ============================================================================
* junction.sp    Input-well junction current at the worst ph2 kick
* ============================================================================
.include $ROOT/cells/integrator1.spice

.param period = 62.5u

* ----------------------------------------------------------------------------
* Supplies, references, bias and clock
* ----------------------------------------------------------------------------
vdda   vdda  0     {vdd}
vddd   vddd  0     {vdd}
vtail  vdda  vddt  0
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
vclk   ck    0     pulse(0 {vdd} 0 20n 20n {period / 2 - 20n} {period})
rclk   ck    clk   1k
xclk   clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db latch chop chopb vddd 0
+      clkgen

* ----------------------------------------------------------------------------
* Full-scale input against the opposite reference
* ----------------------------------------------------------------------------
* u = +1 with v = +1 holds y1 still. The bit drops to 0 for the fourth ph2
* only, which steps the side-a plate from 0.75 V to VREFN, 0.5 V down.
vinp   sp    0     0.75
vinn   sn    0     0.25
rinp   sp    inp   10k
rinn   sn    inn   10k
vbit   bs    0     pwl(0 {vdd} {3.5 * period} {vdd} {3.5 * period + 20n} 0
+                      {4.5 * period} 0 {4.5 * period + 20n} {vdd})
vbitb  bbs   0     pwl(0 0 {3.5 * period} 0 {3.5 * period + 20n} {vdd}
+                      {4.5 * period} {vdd} {4.5 * period + 20n} 0)
rbit   bs    bit   1k
rbitb  bbs   bitb  1k

* ----------------------------------------------------------------------------
* Integrator with its next-stage load
* ----------------------------------------------------------------------------
xint   inp inn vrefp vrefn vcm vcmi y1p y1n y2p y2n bit bitb pb pc nb nc
+      ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db chop chopb vddt vdda vddd 0 0
+      integrator1
vy2p   y2p   0     0.5
vy2n   y2n   0     0.5
* Cs2 and the summer's y1 caps
cnextp y1p   0     0.45p
cnextn y1n   0     0.45p

* ----------------------------------------------------------------------------
* Probe OTA for the pin current at a given forward bias
* ----------------------------------------------------------------------------
* Same cell on the same bias lines. Its inp well is swept down from VCMI while
* the inn well stays at VCMI, and the outputs are held at VCM.
vprt   vdda  prt   0
vpw    pw    0     0.5
xprobe pw vcmi po pon nb pb pc nb nc prt vdda 0 ota
lpo    po    vcm   1e9
lpon   pon   vcm   1e9

.control
set num_threads=1
* The wells are the OTA inputs behind the input chopper.
save xint.xota.tail xint.ota_inp xint.ota_inn vtail#branch vcmi pw xprobe.tail vpw#branch vprt#branch

* Kick transient, clocks 0 to 4, the kick in the fourth ph2
tran 10n 312.5u 0 50n
let fwd_a = v(xint.xota.tail) - v(xint.ota_inp)
let fwd_b = v(xint.xota.tail) - v(xint.ota_inn)
meas tran vf_a max fwd_a from=218.75u to=281.25u
meas tran vf_b max fwd_b from=218.75u to=281.25u
meas tran itail avg vtail#branch from=187.5u to=312.5u
let vf = vf_a
if vf_b > vf_a
  let vf = vf_b
end
let itail_abs = abs(itail)
set forward = $&vf
set tail = $&itail_abs

* Pin current against forward bias, read at the kick's forward bias
* The sweep spans only 90 mV about the expected well level, because every
* point of a DC sweep of this circuit needs gmin stepping (about 1 s each).
op
let sweep_centre = v(xprobe.tail) - $forward
let sweep_top = sweep_centre + 0.03
let sweep_bottom = sweep_centre - 0.06
dc vpw $&sweep_bottom $&sweep_top 2m
let fwd = v(xprobe.tail) - v(pw)
let ipin = abs(i(vpw))
meas dc ipin_vf find ipin when fwd = $forward

let ratio_pct = 100 * ipin_vf / $tail
let vf_mv = $forward * 1000
let itail_na = $tail * 1e9
let ipin_pa = ipin_vf * 1e12
echo "vf_mv = $&vf_mv"
echo "itail_na = $&itail_na"
echo "ipin_pa = $&ipin_pa"
echo "ratio_pct = $&ratio_pct"
.endc
.end
