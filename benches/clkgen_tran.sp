clkgen_tran: non-overlap, delayed-phase lag, chop divider by eight, start-up and supply of the clock generator
* ============================================================================
* clkgen_tran.sp    Clock generator timing and supply testbench
* ============================================================================

* ----------------------------------------------------------------------------
* Steady supply
* ----------------------------------------------------------------------------
vddd   vddd  0    {vdd}
vssd   vssd  0    0
vclk   clks  0    pulse(0 {vdd} 10u 20n 20n 31.23u 62.5u)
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
* Supply ramp
* ----------------------------------------------------------------------------
* A second generator powers up from 0 V in 100 us with the clock running. Its
* clock swing follows the ramp, as the clock driver shares the supply.
vddr   vddr  0    pwl(0 0 100u {vdd})
bclkr  clkrs 0    v = v(clks)*v(vddr)/{vdd}
rclkr  clkrs clkr 1k

xramp  clkr rph1 rph1b rph1d rph1db rph2 rph2b rph2d rph2db rlatch rchop rchopb vddr vssd  clkgen

crph1    rph1    0  100f
crph1b   rph1b   0  100f
crph2    rph2    0  100f
crph2b   rph2b   0  100f
crph1d   rph1d   0  150f
crph1db  rph1db  0  150f
crph2d   rph2d   0  150f
crph2db  rph2db  0  150f
crlatch  rlatch  0  20f
crchop   rchop   0  20f
crchopb  rchopb  0  20f

.control
set num_threads=1
save vddd clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db latch chop chopb i(vddd) rchop rchopb
tran 1n 1.15m 0 10n

let vdd = v(vddd)[0]
let lo = 0.1*vdd
let mid = 0.5*vdd
let hi = 0.9*vdd

* ============================================================================
* Two-phase clock
* ============================================================================

* gaps at 10 % of vdd: ph1 family to ph2 family after clk falls, and back
meas tran t1d_off when v(ph1d)=lo fall=2
meas tran t2_on   when v(ph2)=lo  rise=2
meas tran t2d_off when v(ph2d)=lo fall=2
meas tran t1_on   when v(ph1)=lo  rise=2
let gap_a = t2_on - t1d_off
let gap_b = t1_on - t2d_off
let gap_a = gap_a*1e9
let gap_b = gap_b*1e9
if gap_a lt gap_b
  let nonoverlap = gap_a
else
  let nonoverlap = gap_b
end

* delayed-phase lag at 50 %
meas tran ph1_fall  when v(ph1)=mid  fall=2
meas tran ph1d_fall when v(ph1d)=mid fall=2
meas tran ph2_fall  when v(ph2)=mid  fall=2
meas tran ph2d_fall when v(ph2d)=mid fall=2
meas tran latch_rise when v(latch)=mid rise=2
let ph1d_lag = (ph1d_fall - ph1_fall)*1e9
let ph2d_lag = (ph2d_fall - ph2_fall)*1e9
let latch_after = (latch_rise - ph1d_fall)*1e9

* bit latch window: strobe rise to ph2 rise, and ph2 rise to ph2d rise
meas tran ph2_rise  when v(ph2)=mid  rise=2
meas tran ph2d_rise when v(ph2d)=mid rise=2
let latch_to_ph2 = (ph2_rise - latch_rise)*1e9
let ph2_to_ph2d = (ph2d_rise - ph2_rise)*1e9

* strobe reset ahead of the next ph1
meas tran latch_fall when v(latch)=mid fall=2
meas tran ph1_rise when v(ph1)=mid rise=2
let latch_lead = (ph1_rise - latch_fall)*1e9

* complement skew at 50 %
meas tran ph1b_rise when v(ph1b)=mid rise=2
meas tran ph1db_rise when v(ph1db)=mid rise=2
let skew1 = (ph1b_rise - ph1_fall)*1e9
let skew1d = (ph1db_rise - ph1d_fall)*1e9

* supply over two whole periods
meas tran iavg avg i(vddd) from=72.5u to=197.5u
let idd = -iavg*1e9

* ============================================================================
* Chopper clock
* ============================================================================

* state late in every ph2, for the steady generator and for the ramped one
* from its third period. Every run between swaps must be exactly four clocks
* long, apart from the first. The first two swaps of the steady generator
* are timed.
let chop_period_ok = 1
let chop_startup_ok = 1
let chop_gap = 1
let chop_after = 1
let chop_before = 1
let last = -1
let rlast = -1
let run = 0
let rrun = 0
let swaps = 0
let rswaps = 0
let period = 0
while period lt 18
  let at = 5e-6 + period*62.5e-6
  meas tran chop_at   find v(chop)   at=$&at
  meas tran chopb_at  find v(chopb)  at=$&at
  meas tran rchop_at  find v(rchop)  at=$&at
  meas tran rchopb_at find v(rchopb) at=$&at

  let state = -1
  if chop_at gt hi and chopb_at lt lo
    let state = 1
  end
  if chop_at lt lo and chopb_at gt hi
    let state = 0
  end
  if state eq -1
    let chop_period_ok = 0
  end
  if state eq last
    let run = run + 1
  else
    if swaps ge 1 and run ne 4
      let chop_period_ok = 0
    end
    if period gt 0
      let swaps = swaps + 1
    end

    * swap timing after the clk edge that opened this period's ph1
    if period gt 0 and swaps le 2
      let from = 9e-6 + (period - 1)*62.5e-6
      meas tran chop_lo   when v(chop)=lo  fall=1 td=$&from
      meas tran chopb_lo  when v(chopb)=lo fall=1 td=$&from
      meas tran chop_on   when v(chop)=lo  rise=1 td=$&from
      meas tran chopb_on  when v(chopb)=lo rise=1 td=$&from
      let off = chop_lo
      if chopb_lo lt off
        let off = chopb_lo
      end
      let on = chop_on
      if chopb_on lt on
        let on = chopb_on
      end
      let gap = (on - off)*1e9
      meas tran chop_start  when v(chop)=hi  fall=1 td=$&from
      meas tran chopb_start when v(chopb)=hi fall=1 td=$&from
      meas tran chop_end    when v(chop)=hi  rise=1 td=$&from
      meas tran chopb_end   when v(chopb)=hi rise=1 td=$&from
      let start = chop_start
      if chopb_start lt start
        let start = chopb_start
      end
      let finish = chop_end
      if chopb_end lt finish
        let finish = chopb_end
      end
      meas tran ph2d_off   when v(ph2d)=lo fall=1 td=$&from
      meas tran ph1d_leave when v(ph1d)=hi fall=1 td=$&from
      let after = (start - ph2d_off)*1e9
      let before = (ph1d_leave - finish)*1e6
      if swaps eq 1 or gap lt chop_gap
        let chop_gap = gap
      end
      if swaps eq 1 or after lt chop_after
        let chop_after = after
      end
      if swaps eq 1 or before lt chop_before
        let chop_before = before
      end
    end
    let run = 1
  end
  let last = state

  * ramped generator
  if period ge 2
    let rstate = -1
    if rchop_at gt hi and rchopb_at lt lo
      let rstate = 1
    end
    if rchop_at lt lo and rchopb_at gt hi
      let rstate = 0
    end
    if rstate eq -1
      let chop_startup_ok = 0
    end
    if rstate eq rlast
      let rrun = rrun + 1
    else
      if rswaps ge 1 and rrun ne 4
        let chop_startup_ok = 0
      end
      if period gt 2
        let rswaps = rswaps + 1
      end
      let rrun = 1
    end
    let rlast = rstate
  end
  let period = period + 1
end
if swaps lt 3
  let chop_period_ok = 0
end
if rswaps lt 3
  let chop_startup_ok = 0
end

* no chop crossing other than the swaps, from the first sample to the last
let watched = (time gt 5e-6) * (time lt 1.0675e-3)
let chop_high = v(chop) gt mid
let chopb_high = v(chopb) gt mid
let points = length(chop_high)
let chop_step = (chop_high[1,points-1] - chop_high[0,points-2])*watched[1,points-1]
let chopb_step = (chopb_high[1,points-1] - chopb_high[0,points-2])*watched[1,points-1]
let chop_edges = mean(abs(chop_step))*(points-1)
let chopb_edges = mean(abs(chopb_step))*(points-1)
echo "chop_edges = $&chop_edges"
if abs(chop_edges - swaps) gt 0.5 or abs(chopb_edges - swaps) gt 0.5
  let chop_period_ok = 0
end

echo "nonoverlap_ns = $&nonoverlap"
echo "gap_ph1d_to_ph2_ns = $&gap_a"
echo "gap_ph2d_to_ph1_ns = $&gap_b"
echo "ph1d_lag_ns = $&ph1d_lag"
echo "ph2d_lag_ns = $&ph2d_lag"
echo "latch_after_ph1d_ns = $&latch_after"
echo "latch_before_ph1_ns = $&latch_lead"
echo "latch_to_ph2_ns = $&latch_to_ph2"
echo "ph2_to_ph2d_ns = $&ph2_to_ph2d"
echo "skew_ph1_ns = $&skew1"
echo "skew_ph1d_ns = $&skew1d"
echo "idd_na = $&idd"
echo "chop_gap_ns = $&chop_gap"
echo "chop_after_ph2d_ns = $&chop_after"
echo "chop_before_ph1d_us = $&chop_before"
echo "chop_swaps = $&swaps"
echo "chop_period_ok = $&chop_period_ok"
echo "chop_startup_ok = $&chop_startup_ok"
.endc
.end
