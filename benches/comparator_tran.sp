comparator_tran: decision time, sign, kickback and supply of the comparator
* ============================================================================
* comparator_tran.sp    Comparator decision and kickback testbench
* ============================================================================

* supply
vddd   vddd  0    {vdd}
vssd   vssd  0    0

* strobe like the clkgen latch: high from 0.2 us after mid-period to period end
vclk   clks  0    pulse(0 {vdd} 31.45u 20n 20n 31.03u 62.5u)
rclk   clks  clk  1k

* bit latch phases, ph2 rising 1 us after the strobe and ph2d 20 ns later
* The window is held open longer than the clkgen's at any corner, so the
* decision time is the comparator's own. ph2d falls after the strobe, as in
* the clkgen.
vph2   ph2   0    pulse(0 {vdd} 32.45u 5n 5n 30.05u 62.5u)
vph2d  ph2d  0    pulse(0 {vdd} 32.47u 5n 5n 30.09u 62.5u)

* +1 mV then -1 mV around 0.5 V, stepped early in each reset phase
vcm    cm    0    0.5
vdif   dif   0    pulse(-0.5m 0.5m 62.6u 1u 1u 61.5u 125u)
einp   sp    cm   dif  0   1
einn   sn    cm   dif  0  -1

* summer nodes: 0.45 pF each, fed through 10 MOhm so kickback stays on them
rinp   sp    inp  10meg
rinn   sn    inn  10meg
cinp   inp   0    0.45p
cinn   inn   0    0.45p

* comparator under test, with bit decode and DOUT pin loads
xcmp   inp inn clk ph2 ph2d out outb vddd vssd  comparator
cout   out   0    120f
coutb  outb  0    20f

.control
set num_threads=1
save vddd clk inp inn out outb i(vddd)
* A 1 mV decision needs a fine maximum step: at 2 ns the regeneration is
* under-resolved and the bit can come out wrong at ff_hot.
tran 0.2n 190u 0 0.5n

let vdd = v(vddd)[0]
let mid = 0.5*vdd
let hi = 0.9*vdd
let lo = 0.1*vdd

* second decision (+1 mV) and third (-1 mV)
meas tran tclk2 when v(clk)=mid rise=2
meas tran tclk3 when v(clk)=mid rise=3
meas tran tup   when v(out)=hi  rise=1 from=tclk2
meas tran tdown when v(out)=lo  fall=1 from=tclk3
let delay_up = (tup - tclk2)*1e9
let delay_down = (tdown - tclk3)*1e9
if delay_up gt delay_down
  let delay = delay_up
else
  let delay = delay_down
end

* sign of the held bit just before each reset
meas tran outpos find v(out) at=124.5u
meas tran outneg find v(out) at=187u
let correct = (outpos gt mid) and (outneg lt mid)

* kickback: largest input-node excursion in the first 2 us of a decision
meas tran inp0 find v(inp) at=93.9u
meas tran inn0 find v(inn) at=93.9u
meas tran inpmax max v(inp) from=93.9u to=96u
meas tran inpmin min v(inp) from=93.9u to=96u
meas tran innmax max v(inn) from=93.9u to=96u
meas tran innmin min v(inn) from=93.9u to=96u
let kick = abs(inpmax - inp0)
if abs(inpmin - inp0) gt kick
  let kick = abs(inpmin - inp0)
end
if abs(innmax - inn0) gt kick
  let kick = abs(innmax - inn0)
end
if abs(innmin - inn0) gt kick
  let kick = abs(innmin - inn0)
end
let kickback = kick*1e3

* differential part of the kickback over the same window
let vdiff = v(inp) - v(inn)
meas tran dif0 find vdiff at=93.9u
meas tran difmax max vdiff from=93.9u to=96u
meas tran difmin min vdiff from=93.9u to=96u
let kickdiff = abs(difmax - dif0)
if abs(difmin - dif0) gt kickdiff
  let kickdiff = abs(difmin - dif0)
end
let kickback_diff = kickdiff*1e3

* supply over two whole periods
meas tran iavg avg i(vddd) from=62.5u to=187.5u
let idd = -iavg*1e9

echo "delay_ns = $&delay"
echo "correct = $&correct"
echo "kickback_mv = $&kickback"
echo "kickback_diff_mv = $&kickback_diff"
echo "idd_na = $&idd"
.endc
.end
