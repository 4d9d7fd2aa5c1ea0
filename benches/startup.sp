* ============================================================================
* startup.sp    Whole-modulator power-up
* ============================================================================
.include $ROOT/cells/modulator.spice

.param period = 62.5u
.param ramp   = 100u

* ----------------------------------------------------------------------------
* Ramped supplies, references and bias
* ----------------------------------------------------------------------------
vdda   vdda  0     pwl(0 0 {ramp} {vdd})
vddd   vddd  0     pwl(0 0 {ramp} {vdd})
vrefp  rp    0     0.75
vrefn  rn    0     0.25
vcm    cm    0     0.5
rrefp  rp    vrefp 1k
rrefn  rn    vrefn 1k
rcm    cm    vcm   1k
vbsrc  bsrc  0     pwl(0 0 {ramp} {vdd})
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
save dout clk xmod.ph2d xmod.chop xmod.y1p xmod.y1n xmod.y2p xmod.y2n
tran 1u 4m 0 1u uic

* Settled: both output common modes, read at the end of every ph1, within
* 10 mV of their final values from then on, and DOUT toggling four more times
* after that. The final value is the average over the last clocks rather than
* VCM, because the CMFB leaves up to 20 mV of offset.
let cm1 = (v(xmod.y1p) + v(xmod.y1n)) / 2
let cm2 = (v(xmod.y2p) + v(xmod.y2n)) / 2
meas tran final1 avg cm1 from=3.5m to=3.9375m
meas tran final2 avg cm2 from=3.5m to=3.9375m
let tcm = 0
let clock = 0
while clock < 63
  let tread = (clock + 0.5) * 62.5u - 1u
  meas tran read1 find cm1 at = $&tread
  meas tran read2 find cm2 at = $&tread
  if abs(read1 - final1) > 0.01
    let tcm = tread
  end
  if abs(read2 - final2) > 0.01
    let tcm = tread
  end
  let clock = clock + 1
end
meas tran tbit when v(dout) = 0.45 rise = 4 td = $&tcm
let settle_us = tbit * 1e6
echo "settle_us = $&settle_us"

* Chop slips and DOUT glitches from power-up, counted by the post script
set wr_singlescale
set wr_vecnames
let ph2d = v(xmod.ph2d)
let chop = v(xmod.chop)
wrdata startup_clock.txt v(dout) v(clk) ph2d chop
.endc
.end
