model_comparator: comparator offset and hysteresis from a slow staircase
* ============================================================================
* model_comparator.sp    Comparator threshold up and down a staircase
* ============================================================================

.param period = 62.5u
.param stair  = 50u
.param steps  = 20

* supply
vddd   vddd  0    {vdd}
vssd   vssd  0    0

* strobe like the clkgen latch: high from 0.2 us after mid-period to period end
vclk   clks  0    pulse(0 {vdd} 31.45u 20n 20n 31.03u {period})
rclk   clks  clk  1k

* bit latch phases, ph2 rising 1 us after the strobe and ph2d 20 ns later
* The window is held open longer than the clkgen's at any corner, so the
* decision time is the comparator's own. ph2d falls after the strobe, as in
* the clkgen.
vph2   ph2   0    pulse(0 {vdd} 32.45u 5n 5n 30.05u {period})
vph2d  ph2d  0    pulse(0 {vdd} 32.47u 5n 5n 30.09u {period})

* The difference climbs from -0.5 mV in 50 uV stairs for 20 clocks, then
* falls back, each stair taken early in the reset phase.
vcm    cm    0    0.5
bdif   dif   0    v = (floor((time - 0.1u)/period) < steps)
+                     ? -0.5m + stair*floor((time - 0.1u)/period)
+                     : 0.5m - stair*(floor((time - 0.1u)/period) - steps)
einp   sp    cm   dif  0   1
einn   sn    cm   dif  0  -1

* summer nodes: 0.45 pF each, fed through 10 MOhm so kickback stays on them
rinp   sp    inp  10meg
rinn   sn    inn  10meg
cinp   inp   0    0.45p
cinn   inn   0    0.45p

xcmp   inp inn clk ph2 ph2d out outb vddd vssd  comparator
cout   out   0    120f
coutb  outb  0    20f

.control
set num_threads=1
save out dif vddd
tran 5n 2.5m 0 5n

* Each decision is read at the end of its clock, on the stair it saw. The
* threshold going up lies above the highest stair read low, and going down
* below the lowest stair read high.
let mid = 0.5*v(vddd)[0]
let rising = -1
let falling = 1
let k = 1
while k < 40
  let t_read = k*62.5u + 62u
  meas tran level find v(out) at=$&t_read
  meas tran seen find v(dif) at=$&t_read
  if k < 20
    if level < mid
      let rising = max(rising, seen + 0.5*50u)
    end
  else
    if level > mid
      let falling = min(falling, seen - 0.5*50u)
    end
  end
  let k = k + 1
end
let offset = 0.5*(rising + falling)
let hysteresis = rising - falling
echo "cmp_up_v = $&rising"
echo "cmp_down_v = $&falling"
echo "cmp_offset_v = $&offset"
echo "cmp_hyst_v = $&hysteresis"
.endc
.end
