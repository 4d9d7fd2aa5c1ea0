caparray1_ratio: Cs1, Ci1 and Cg of both sides from their AC charging currents
* ============================================================================
* caparray1_ratio.sp    First-integrator capacitor ratio testbench
* ============================================================================

* ----------------------------------------------------------------------------
* Virtual ground and top-plate ammeters
* ----------------------------------------------------------------------------
vvg     vg        0         {vdd/2}
vmcsa   vg        cs_top_a  0
vmcsb   vg        cs_top_b  0
vmcia   vg        ci_top_a  0
vmcib   vg        ci_top_b  0
vmcga   vg        cg_top_a  0
vmcgb   vg        cg_top_b  0

* ----------------------------------------------------------------------------
* Bottom-plate drives
* ----------------------------------------------------------------------------
* Every plate sits at mid-supply, and one at a time is given 1 V of AC.
vdcsa   cs_bot_a  0  dc {vdd/2} ac 0
vdcsb   cs_bot_b  0  dc {vdd/2} ac 0
vdcia   ci_bot_a  0  dc {vdd/2} ac 0
vdcib   ci_bot_b  0  dc {vdd/2} ac 0
vdcga   cg_bot_a  0  dc {vdd/2} ac 0
vdcgb   cg_bot_b  0  dc {vdd/2} ac 0

xdut    cs_top_a cs_bot_a cs_top_b cs_bot_b ci_top_a ci_bot_a ci_top_b ci_bot_b
+       cg_top_a cg_bot_a cg_top_b cg_bot_b 0  caparray1

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
.control
set num_threads=1
save i(vmcsa) i(vmcsb) i(vmcia) i(vmcib) i(vmcga) i(vmcgb)
let freq = 100e3

* One AC point per driven plate
alter @vdcsa[acmag] = 1
ac lin 1 100k 100k
let c = 1e15*mag(i(vmcsa))/(2*pi*freq)
set cs1_a = $&c
alter @vdcsa[acmag] = 0

alter @vdcsb[acmag] = 1
ac lin 1 100k 100k
let c = 1e15*mag(i(vmcsb))/(2*pi*freq)
set cs1_b = $&c
alter @vdcsb[acmag] = 0

alter @vdcia[acmag] = 1
ac lin 1 100k 100k
let c = 1e15*mag(i(vmcia))/(2*pi*freq)
set ci1_a = $&c
alter @vdcia[acmag] = 0

alter @vdcib[acmag] = 1
ac lin 1 100k 100k
let c = 1e15*mag(i(vmcib))/(2*pi*freq)
set ci1_b = $&c
alter @vdcib[acmag] = 0

alter @vdcga[acmag] = 1
ac lin 1 100k 100k
let c = 1e15*mag(i(vmcga))/(2*pi*freq)
set cg_a = $&c
alter @vdcga[acmag] = 0

alter @vdcgb[acmag] = 1
ac lin 1 100k 100k
let c = 1e15*mag(i(vmcgb))/(2*pi*freq)
set cg_b = $&c
alter @vdcgb[acmag] = 0

* Ratio against 1/4, the worse side keeping its sign
let a1_a = $cs1_a/$ci1_a
let a1_b = $cs1_b/$ci1_b
let err_a = 100*(a1_a/0.25 - 1)
let err_b = 100*(a1_b/0.25 - 1)
let a1_err_pct = err_a
if abs(err_b) > abs(err_a)
  let a1_err_pct = err_b
end
let a1_side_pct = 100*(a1_a/a1_b - 1)

echo "a1_err_pct = $&a1_err_pct"
echo "a1_side_pct = $&a1_side_pct"
echo "a1_a_err_pct = $&err_a"
echo "a1_b_err_pct = $&err_b"
echo "cs1_a_ff = $cs1_a"
echo "cs1_b_ff = $cs1_b"
echo "ci1_a_ff = $ci1_a"
echo "ci1_b_ff = $ci1_b"
echo "cg_a_ff = $cg_a"
echo "cg_b_ff = $cg_b"
.endc
.end
