bitlatch_tran: setup, clock-to-output, held bit and glitches of the comparator bit latch
* ============================================================================
* bitlatch_tran.sp    Comparator bit latch across the closing edge
* ============================================================================

.param period = 20u
.param tclose = 32u
.param span   = 20n

* ----------------------------------------------------------------------------
* Supply, clock and phases
* ----------------------------------------------------------------------------
* A 20 us clock keeps the run short. The phases need only a few us even at
* ss_cold.
vddd   vddd  0    {vdd}
vssd   vssd  0    0
vclk   clks  0    pulse(0 {vdd} 1u 20n 20n {period/2 - 20n} {period})
rclk   clks  clk  1k

xgen  clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db latch chop chopb vddd vssd  clkgen

cph1    ph1    0  100f
cph1b   ph1b   0  100f
cph2    ph2    0  100f
cph2b   ph2b   0  100f
cph1d   ph1d   0  150f
cph1db  ph1db  0  150f
cph2d   ph2d   0  150f
cph2db  ph2db  0  150f
clatch  latch  0  20f
cchop   chop   0  20f
cchopb  chopb  0  20f

* ----------------------------------------------------------------------------
* Bit latches driven directly
* ----------------------------------------------------------------------------
* Each latch holds 0 from the first window. In the second window its input
* steps to 1 at tclose + x*span, with x from -1 to +0.55 in steps of 0.05,
* where tclose is the rise of ph2 and span the time from there to ph2d.
vq0   q0   0  pulse(0 {vdd} {tclose + (-1.00)*span} 0.5n 0.5n 1 2)
vqb0  qb0  0  pulse({vdd} 0 {tclose + (-1.00)*span} 0.5n 0.5n 1 2)
xbl0  q0   qb0   latch ph2 ph2d out0   outb0   vddd vssd  comparator_bitlatch
co0   out0   0  100f

vq1   q1   0  pulse(0 {vdd} {tclose + (-0.95)*span} 0.5n 0.5n 1 2)
vqb1  qb1  0  pulse({vdd} 0 {tclose + (-0.95)*span} 0.5n 0.5n 1 2)
xbl1  q1   qb1   latch ph2 ph2d out1   outb1   vddd vssd  comparator_bitlatch
co1   out1   0  100f

vq2   q2   0  pulse(0 {vdd} {tclose + (-0.90)*span} 0.5n 0.5n 1 2)
vqb2  qb2  0  pulse({vdd} 0 {tclose + (-0.90)*span} 0.5n 0.5n 1 2)
xbl2  q2   qb2   latch ph2 ph2d out2   outb2   vddd vssd  comparator_bitlatch
co2   out2   0  100f

vq3   q3   0  pulse(0 {vdd} {tclose + (-0.85)*span} 0.5n 0.5n 1 2)
vqb3  qb3  0  pulse({vdd} 0 {tclose + (-0.85)*span} 0.5n 0.5n 1 2)
xbl3  q3   qb3   latch ph2 ph2d out3   outb3   vddd vssd  comparator_bitlatch
co3   out3   0  100f

vq4   q4   0  pulse(0 {vdd} {tclose + (-0.80)*span} 0.5n 0.5n 1 2)
vqb4  qb4  0  pulse({vdd} 0 {tclose + (-0.80)*span} 0.5n 0.5n 1 2)
xbl4  q4   qb4   latch ph2 ph2d out4   outb4   vddd vssd  comparator_bitlatch
co4   out4   0  100f

vq5   q5   0  pulse(0 {vdd} {tclose + (-0.75)*span} 0.5n 0.5n 1 2)
vqb5  qb5  0  pulse({vdd} 0 {tclose + (-0.75)*span} 0.5n 0.5n 1 2)
xbl5  q5   qb5   latch ph2 ph2d out5   outb5   vddd vssd  comparator_bitlatch
co5   out5   0  100f

vq6   q6   0  pulse(0 {vdd} {tclose + (-0.70)*span} 0.5n 0.5n 1 2)
vqb6  qb6  0  pulse({vdd} 0 {tclose + (-0.70)*span} 0.5n 0.5n 1 2)
xbl6  q6   qb6   latch ph2 ph2d out6   outb6   vddd vssd  comparator_bitlatch
co6   out6   0  100f

vq7   q7   0  pulse(0 {vdd} {tclose + (-0.65)*span} 0.5n 0.5n 1 2)
vqb7  qb7  0  pulse({vdd} 0 {tclose + (-0.65)*span} 0.5n 0.5n 1 2)
xbl7  q7   qb7   latch ph2 ph2d out7   outb7   vddd vssd  comparator_bitlatch
co7   out7   0  100f

vq8   q8   0  pulse(0 {vdd} {tclose + (-0.60)*span} 0.5n 0.5n 1 2)
vqb8  qb8  0  pulse({vdd} 0 {tclose + (-0.60)*span} 0.5n 0.5n 1 2)
xbl8  q8   qb8   latch ph2 ph2d out8   outb8   vddd vssd  comparator_bitlatch
co8   out8   0  100f

vq9   q9   0  pulse(0 {vdd} {tclose + (-0.55)*span} 0.5n 0.5n 1 2)
vqb9  qb9  0  pulse({vdd} 0 {tclose + (-0.55)*span} 0.5n 0.5n 1 2)
xbl9  q9   qb9   latch ph2 ph2d out9   outb9   vddd vssd  comparator_bitlatch
co9   out9   0  100f

vq10  q10  0  pulse(0 {vdd} {tclose + (-0.50)*span} 0.5n 0.5n 1 2)
vqb10 qb10 0  pulse({vdd} 0 {tclose + (-0.50)*span} 0.5n 0.5n 1 2)
xbl10 q10  qb10  latch ph2 ph2d out10  outb10  vddd vssd  comparator_bitlatch
co10  out10  0  100f

vq11  q11  0  pulse(0 {vdd} {tclose + (-0.45)*span} 0.5n 0.5n 1 2)
vqb11 qb11 0  pulse({vdd} 0 {tclose + (-0.45)*span} 0.5n 0.5n 1 2)
xbl11 q11  qb11  latch ph2 ph2d out11  outb11  vddd vssd  comparator_bitlatch
co11  out11  0  100f

vq12  q12  0  pulse(0 {vdd} {tclose + (-0.40)*span} 0.5n 0.5n 1 2)
vqb12 qb12 0  pulse({vdd} 0 {tclose + (-0.40)*span} 0.5n 0.5n 1 2)
xbl12 q12  qb12  latch ph2 ph2d out12  outb12  vddd vssd  comparator_bitlatch
co12  out12  0  100f

vq13  q13  0  pulse(0 {vdd} {tclose + (-0.35)*span} 0.5n 0.5n 1 2)
vqb13 qb13 0  pulse({vdd} 0 {tclose + (-0.35)*span} 0.5n 0.5n 1 2)
xbl13 q13  qb13  latch ph2 ph2d out13  outb13  vddd vssd  comparator_bitlatch
co13  out13  0  100f

vq14  q14  0  pulse(0 {vdd} {tclose + (-0.30)*span} 0.5n 0.5n 1 2)
vqb14 qb14 0  pulse({vdd} 0 {tclose + (-0.30)*span} 0.5n 0.5n 1 2)
xbl14 q14  qb14  latch ph2 ph2d out14  outb14  vddd vssd  comparator_bitlatch
co14  out14  0  100f

vq15  q15  0  pulse(0 {vdd} {tclose + (-0.25)*span} 0.5n 0.5n 1 2)
vqb15 qb15 0  pulse({vdd} 0 {tclose + (-0.25)*span} 0.5n 0.5n 1 2)
xbl15 q15  qb15  latch ph2 ph2d out15  outb15  vddd vssd  comparator_bitlatch
co15  out15  0  100f

vq16  q16  0  pulse(0 {vdd} {tclose + (-0.20)*span} 0.5n 0.5n 1 2)
vqb16 qb16 0  pulse({vdd} 0 {tclose + (-0.20)*span} 0.5n 0.5n 1 2)
xbl16 q16  qb16  latch ph2 ph2d out16  outb16  vddd vssd  comparator_bitlatch
co16  out16  0  100f

vq17  q17  0  pulse(0 {vdd} {tclose + (-0.15)*span} 0.5n 0.5n 1 2)
vqb17 qb17 0  pulse({vdd} 0 {tclose + (-0.15)*span} 0.5n 0.5n 1 2)
xbl17 q17  qb17  latch ph2 ph2d out17  outb17  vddd vssd  comparator_bitlatch
co17  out17  0  100f

vq18  q18  0  pulse(0 {vdd} {tclose + (-0.10)*span} 0.5n 0.5n 1 2)
vqb18 qb18 0  pulse({vdd} 0 {tclose + (-0.10)*span} 0.5n 0.5n 1 2)
xbl18 q18  qb18  latch ph2 ph2d out18  outb18  vddd vssd  comparator_bitlatch
co18  out18  0  100f

vq19  q19  0  pulse(0 {vdd} {tclose + (-0.05)*span} 0.5n 0.5n 1 2)
vqb19 qb19 0  pulse({vdd} 0 {tclose + (-0.05)*span} 0.5n 0.5n 1 2)
xbl19 q19  qb19  latch ph2 ph2d out19  outb19  vddd vssd  comparator_bitlatch
co19  out19  0  100f

vq20  q20  0  pulse(0 {vdd} {tclose + (+0.00)*span} 0.5n 0.5n 1 2)
vqb20 qb20 0  pulse({vdd} 0 {tclose + (+0.00)*span} 0.5n 0.5n 1 2)
xbl20 q20  qb20  latch ph2 ph2d out20  outb20  vddd vssd  comparator_bitlatch
co20  out20  0  100f

vq21  q21  0  pulse(0 {vdd} {tclose + (+0.05)*span} 0.5n 0.5n 1 2)
vqb21 qb21 0  pulse({vdd} 0 {tclose + (+0.05)*span} 0.5n 0.5n 1 2)
xbl21 q21  qb21  latch ph2 ph2d out21  outb21  vddd vssd  comparator_bitlatch
co21  out21  0  100f

vq22  q22  0  pulse(0 {vdd} {tclose + (+0.10)*span} 0.5n 0.5n 1 2)
vqb22 qb22 0  pulse({vdd} 0 {tclose + (+0.10)*span} 0.5n 0.5n 1 2)
xbl22 q22  qb22  latch ph2 ph2d out22  outb22  vddd vssd  comparator_bitlatch
co22  out22  0  100f

vq23  q23  0  pulse(0 {vdd} {tclose + (+0.15)*span} 0.5n 0.5n 1 2)
vqb23 qb23 0  pulse({vdd} 0 {tclose + (+0.15)*span} 0.5n 0.5n 1 2)
xbl23 q23  qb23  latch ph2 ph2d out23  outb23  vddd vssd  comparator_bitlatch
co23  out23  0  100f

vq24  q24  0  pulse(0 {vdd} {tclose + (+0.20)*span} 0.5n 0.5n 1 2)
vqb24 qb24 0  pulse({vdd} 0 {tclose + (+0.20)*span} 0.5n 0.5n 1 2)
xbl24 q24  qb24  latch ph2 ph2d out24  outb24  vddd vssd  comparator_bitlatch
co24  out24  0  100f

vq25  q25  0  pulse(0 {vdd} {tclose + (+0.25)*span} 0.5n 0.5n 1 2)
vqb25 qb25 0  pulse({vdd} 0 {tclose + (+0.25)*span} 0.5n 0.5n 1 2)
xbl25 q25  qb25  latch ph2 ph2d out25  outb25  vddd vssd  comparator_bitlatch
co25  out25  0  100f

vq26  q26  0  pulse(0 {vdd} {tclose + (+0.30)*span} 0.5n 0.5n 1 2)
vqb26 qb26 0  pulse({vdd} 0 {tclose + (+0.30)*span} 0.5n 0.5n 1 2)
xbl26 q26  qb26  latch ph2 ph2d out26  outb26  vddd vssd  comparator_bitlatch
co26  out26  0  100f

vq27  q27  0  pulse(0 {vdd} {tclose + (+0.35)*span} 0.5n 0.5n 1 2)
vqb27 qb27 0  pulse({vdd} 0 {tclose + (+0.35)*span} 0.5n 0.5n 1 2)
xbl27 q27  qb27  latch ph2 ph2d out27  outb27  vddd vssd  comparator_bitlatch
co27  out27  0  100f

vq28  q28  0  pulse(0 {vdd} {tclose + (+0.40)*span} 0.5n 0.5n 1 2)
vqb28 qb28 0  pulse({vdd} 0 {tclose + (+0.40)*span} 0.5n 0.5n 1 2)
xbl28 q28  qb28  latch ph2 ph2d out28  outb28  vddd vssd  comparator_bitlatch
co28  out28  0  100f

vq29  q29  0  pulse(0 {vdd} {tclose + (+0.45)*span} 0.5n 0.5n 1 2)
vqb29 qb29 0  pulse({vdd} 0 {tclose + (+0.45)*span} 0.5n 0.5n 1 2)
xbl29 q29  qb29  latch ph2 ph2d out29  outb29  vddd vssd  comparator_bitlatch
co29  out29  0  100f

vq30  q30  0  pulse(0 {vdd} {tclose + (+0.50)*span} 0.5n 0.5n 1 2)
vqb30 qb30 0  pulse({vdd} 0 {tclose + (+0.50)*span} 0.5n 0.5n 1 2)
xbl30 q30  qb30  latch ph2 ph2d out30  outb30  vddd vssd  comparator_bitlatch
co30  out30  0  100f

vq31  q31  0  pulse(0 {vdd} {tclose + (+0.55)*span} 0.5n 0.5n 1 2)
vqb31 qb31 0  pulse({vdd} 0 {tclose + (+0.55)*span} 0.5n 0.5n 1 2)
xbl31 q31  qb31  latch ph2 ph2d out31  outb31  vddd vssd  comparator_bitlatch
co31  out31  0  100f

* ----------------------------------------------------------------------------
* Whole comparator
* ----------------------------------------------------------------------------
* -1 mV, then +1 mV, then +4 uV, stepped early in each ph1. The last decision
* is slow and may land after the close.
vcm    cm    0    0.5
vdif   dif   0    pwl(0 -1m 21.5u -1m 21.6u 1m 41.5u 1m 41.6u 4u)
einp   sp    cm   dif  0   1
einn   sn    cm   dif  0  -1
rinp   sp    inp  10meg
rinn   sn    inn  10meg
cinp   inp   0    0.45p
cinn   inn   0    0.45p

xcmp   inp inn latch ph2 ph2d cout coutb vddd vssd  comparator
ccout  cout  0    120f
ccoutb coutb 0    20f

.control
set num_threads=1
save vddd clk ph2 ph2d latch cout out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 out16 out17 out18 out19 out20 out21 out22 out23 out24 out25 out26 out27 out28 out29 out30 out31

* ============================================================================
* Closing edge
* ============================================================================

* short run for the ph2 and ph2d rises of the second window
tran 1n 36u 0 10n
let vdd = v(vddd)[0]
let mid = 0.5*vdd
meas tran t_close when v(ph2)=mid  rise=1 td=31u
meas tran t_end   when v(ph2d)=mid rise=1 td=31u
meas tran t_open  when v(latch)=mid rise=1 td=31u
let window_span = t_end - t_close
set close_time = "$&t_close"
set end_time = "$&t_end"
set open_time = "$&t_open"
alterparam tclose = $&t_close
alterparam span = $&window_span
reset

* full run, with the steps placed around the closing edge
tran 1n 60u 0 10n
let vdd = v(vddd)[0]
let mid = 0.5*vdd
let t_close = $close_time
let t_end = $end_time
let t_open = $open_time
let window_span = t_end - t_close
let points = length(time)
let outside = (v(clk) gt mid) | (v(ph2d) gt mid)
let counted = time gt 11u
let watch = counted[1,points-1]*outside[1,points-1]
let in_window = (time gt 31u) * (time lt 50u)

* per latch: capture, first change after the step and changes outside the
* window
let glitches = 0
let dq_ref = 0
let setup = 0
let tcq = 0
let margin = 0
let late_held = 1
let last_change = 0
let last_capture = 0
let k = 0
foreach node out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 out16 out17 out18 out19 out20 out21 out22 out23 out24 out25 out26 out27 out28 out29 out30 out31
  let x = -1 + 0.05*k
  let t_step = t_close + x*window_span
  let high = v($node) gt mid
  let change = high[1,points-1] - high[0,points-2]
  let glitches = glitches + mean(abs(change)*watch)*(points-1)

  meas tran level find v($node) at=50.5u
  let captured = level gt mid
  let flipped = high*in_window
  let t_out = vecmin(time*flipped + 1*(1 - flipped))
  if captured
    let dq = t_out - t_step
    if k eq 0
      let dq_ref = dq
    end
    if dq le 1.1*dq_ref
      let setup = (t_close - t_step)*1e9
      let tcq = (t_out - t_close)*1e9
      let margin = (t_end - t_out)*1e9
    end
    if t_out gt last_change
      let last_change = t_out
    end
    if t_step gt t_close
      let late_held = 0
    end
    if t_step gt last_capture
      let last_capture = t_step
    end
  end
  echo "step $&k at $&x span: captured $&captured, out at $&t_out"
  let k = k + 1
end
let ph2_to_ph2d = window_span*1e9
let open_to_close = (t_close - t_open)*1e9
let latest_before_ph2d = (t_end - last_change)*1e9
let hold = (last_capture - t_close)*1e9

* ============================================================================
* Whole comparator
* ============================================================================
let high = v(cout) gt mid
let change = high[1,points-1] - high[0,points-2]
let cmp_glitches = mean(abs(change)*watch)*(points-1)
meas tran t_decide when v(cout)=mid rise=1 td=31u
let cmp_delay = (t_decide - t_open)*1e9

echo "strobe_to_ph2_ns = $&open_to_close"
echo "ph2_to_ph2d_ns = $&ph2_to_ph2d"
echo "setup_ns = $&setup"
echo "clk_to_out_ns = $&tcq"
echo "margin_ns = $&margin"
echo "latest_change_before_ph2d_ns = $&latest_before_ph2d"
echo "glitches = $&glitches"
echo "hold_ns = $&hold"
echo "late_held = $&late_held"
echo "cmp_glitches = $&cmp_glitches"
echo "cmp_delay_ns = $&cmp_delay"
.endc
.end
