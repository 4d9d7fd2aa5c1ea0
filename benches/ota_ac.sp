* ota_ac: OTA gain and integrator loop phase margin in ph2

* ============================================================================
* Supplies and references
* ============================================================================
vdda    vdda    0       {vdd}
vmbias  vdda    vddbias 0
vmota1  vdda    vddota1 0
vmtail1 vdda    vddt1   0
vmota2  vdda    vddota2 0
vmtail2 vdda    vddt2   0

* Bias current, 50 nA into the pin with 100 MOhm across it
iref    0       ibias   50n
rref    ibias   0       100meg

* Common-mode target and reference plates, 0.5 V through 1 kOhm
vref    vrefsrc 0       0.5
rvcm    vrefsrc vcm     1k

* Clocks held in ph2 (CMFB refreshing), through 1 kOhm
vph1    ph1src  0       0
vph1b   ph1bsrc 0       {vdd}
vph2    ph2src  0       {vdd}
vph2b   ph2bsrc 0       0
rph1    ph1src  ph1     1k
rph1b   ph1bsrc ph1b    1k
rph2    ph2src  ph2     1k
rph2b   ph2bsrc ph2b    1k

* ============================================================================
* Bias
* ============================================================================
xbias   ibias pb pc nb nc vcmi vddbias 0  bias

* ============================================================================
* Integrator 1 in ph2
* ============================================================================
xota1   x1p x1n o1p o1n cmc1 pb pc nb nc vddt1 vddota1 0  ota
xcmfb1  o1p o1n cmc1 vcm nb ph1 ph1b ph2 ph2b vdda 0      cmfb

* Integrating, sampling and g capacitors
xci1p   o1p   y1n   sky130_fd_pr__cap_mim_m3_1  w=44.57  l=44.57
xci1n   o1n   y1p   sky130_fd_pr__cap_mim_m3_1  w=44.57  l=44.57
xcs1p   y1p   s1p   sky130_fd_pr__cap_mim_m3_1  w=22.21  l=22.21
xcs1n   y1n   s1n   sky130_fd_pr__cap_mim_m3_1  w=22.21  l=22.21
xcg1p   y1p   g1p   sky130_fd_pr__cap_mim_m3_1  w=3.43   l=3.43
xcg1n   y1n   g1n   sky130_fd_pr__cap_mim_m3_1  w=3.43   l=3.43
rs1p    s1p   vrefsrc  1k
rs1n    s1n   vrefsrc  1k
rg1p    g1p   vrefsrc  1k
rg1n    g1n   vrefsrc  1k

* Estimated wire load, 0.15 pF
xcw1p   o1p   0     sky130_fd_pr__cap_mim_m3_1  w=8.51   l=8.51
xcw1n   o1n   0     sky130_fd_pr__cap_mim_m3_1  w=8.51   l=8.51

* Loop probe at the OTA inputs
* Voltage and current injection (Tian), antisymmetric on the two sides, so
* the loop keeps its real loading on both sides of the break.
vinj1p  x1p   y1p   dc 0 ac 0
vinj1n  x1n   y1n   dc 0 ac 0 180
iinj1p  0     x1p   dc 0 ac 0
iinj1n  0     x1n   dc 0 ac 0 180

* DC point holders (bench only)
* The inductors close both loops at DC and are open from 0.1 Hz up. Each
* output difference is fed back to the opposite input around VCMI, so the
* inputs keep their real common mode and a mismatched OTA settles at its
* offset instead of railing. The common-mode loop stands in for the
* switched-capacitor CMFB on average. Its output is held at or above 0 V,
* as the CMFB's capacitors hold cmc: unclamped, the operating point at
* ss, 0.9 V, 70 C found cmc at -0.8 V, where the CMFB's off switches
* conduct, pulling nb below ground and the bias off.
bvg1p   vgd1p 0     v = v(vcmi) + 0.5*(v(o1n) - v(o1p))
bvg1n   vgd1n 0     v = v(vcmi) + 0.5*(v(o1p) - v(o1n))
lvg1p   vgd1p y1p   1e15
lvg1n   vgd1n y1n   1e15
bcm1    cmd1  0     v = max(v(nb) + 0.5*(v(o1p) + v(o1n)) - v(vcm), 0)
lcm1    cmd1  cmc1  1e15

* ============================================================================
* Integrator 2 in ph2
* ============================================================================
xota2   x2p x2n o2p o2n cmc2 pb pc nb nc vddt2 vddota2 0  ota
xcmfb2  o2p o2n cmc2 vcm nb ph1 ph1b ph2 ph2b vdda 0      cmfb

* Integrating and sampling capacitors
xci2p   o2p   y2n   sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66
xci2n   o2n   y2p   sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66
xcs2p   y2p   s2p   sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
xcs2n   y2n   s2n   sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
rs2p    s2p   vrefsrc  1k
rs2n    s2n   vrefsrc  1k

* Estimated wire load, 0.15 pF
xcw2p   o2p   0     sky130_fd_pr__cap_mim_m3_1  w=8.51   l=8.51
xcw2n   o2n   0     sky130_fd_pr__cap_mim_m3_1  w=8.51   l=8.51

* Loop probe at the OTA inputs
vinj2p  x2p   y2p   dc 0 ac 0
vinj2n  x2n   y2n   dc 0 ac 0 180
iinj2p  0     x2p   dc 0 ac 0
iinj2n  0     x2n   dc 0 ac 0 180

* DC point holders (bench only)
bvg2p   vgd2p 0     v = v(vcmi) + 0.5*(v(o2n) - v(o2p))
bvg2n   vgd2n 0     v = v(vcmi) + 0.5*(v(o2p) - v(o2n))
lvg2p   vgd2p y2p   1e15
lvg2n   vgd2n y2n   1e15
bcm2    cmd2  0     v = max(v(nb) + 0.5*(v(o2p) + v(o2n)) - v(vcm), 0)
lcm2    cmd2  cmc2  1e15

* ============================================================================
* Analyses
* ============================================================================
.control
set num_threads=1
save v(vcmi) v(ibias) v(o1p) v(o1n) v(o2p) v(o2n) v(x1p) v(x1n) v(y1p) v(y1n)
+    v(x2p) v(x2n) v(y2p) v(y2n) i(vinj1p) i(vinj1n) i(vinj2p) i(vinj2n)
+    i(vmbias) i(vmota1) i(vmtail1)

* Operating point
op
let itail = 1e9*i(vmtail1)
let iota = 1e9*(i(vmota1) + i(vmtail1))
* The pin takes 50 nA less what the 100 MOhm draws
let ibias_cell = 1e9*i(vmbias) + 50 - 10*v(ibias)
let vcm_out1 = 0.5*(v(o1p) + v(o1n))
echo "vcmi = $&v(vcmi)"
echo "itail_na = $&itail"
echo "iota_na = $&iota"
echo "ibias_cell_na = $&ibias_cell"
echo "vocm1 = $&vcm_out1"

* Raw input-referred offset
* Read at the pins with the differential loop closed, so each figure is the
* input that holds the outputs together (to within 1/A).
let off1 = 1e3*(v(x1p) - v(x1n))
let off2 = 1e3*(v(x2p) - v(x2n))
let offset_mv = max(abs(off1), abs(off2))
let vod1 = 1e3*(v(o1p) - v(o1n))
let vod2 = 1e3*(v(o2p) - v(o2n))
echo "offset_mv = $&offset_mv"
echo "offset_int1_mv = $&off1"
echo "offset_int2_mv = $&off2"
echo "vod_int1_mv = $&vod1"
echo "vod_int2_mv = $&vod2"

* Voltage injection
alter @vinj1p[acmag] = 0.5
alter @vinj1n[acmag] = 0.5
alter @vinj2p[acmag] = 0.5
alter @vinj2n[acmag] = 0.5
ac dec 20 0.1 100meg
let vx1 = v(x1p) - v(x1n)
let vx2 = v(x2p) - v(x2n)
let tv1 = -(v(y1p) - v(y1n))/vx1
let tv2 = -(v(y2p) - v(y2n))/vx2
let a1 = (v(o1p) - v(o1n))/vx1
let a2 = (v(o2p) - v(o2n))/vx2

* Current injection
alter @vinj1p[acmag] = 0
alter @vinj1n[acmag] = 0
alter @vinj2p[acmag] = 0
alter @vinj2n[acmag] = 0
alter @iinj1p[acmag] = 0.5
alter @iinj1n[acmag] = 0.5
alter @iinj2p[acmag] = 0.5
alter @iinj2n[acmag] = 0.5
ac dec 20 0.1 100meg
let iy1 = i(vinj1p) - i(vinj1n)
let iy2 = i(vinj2p) - i(vinj2n)
let ti1 = iy1/(1 - iy1)
let ti2 = iy2/(1 - iy2)

* Loop gain from both injections
* The OTA gain is read from the voltage-injection run at 0.1 Hz, well below
* the open-loop pole near 150 Hz.
let t1 = (ac1.tv1*ti1 - 1)/(ac1.tv1 + ti1 + 2)
let t2 = (ac1.tv2*ti2 - 1)/(ac1.tv2 + ti2 + 2)
let tmag1 = mag(t1)
let tmag2 = mag(t2)
let tph1 = 180/pi*phase(t1)
let tph2 = 180/pi*phase(t2)
let amag1 = mag(ac1.a1)
let amag2 = mag(ac1.a2)
let adb1 = db(ac1.a1)
let adb2 = db(ac1.a2)

meas ac gain1 find adb1 at=0.1
meas ac gain2 find adb2 at=0.1
* OTA bandwidth as gain times the -3 dB frequency. Capacitive feedthrough
* from the large input wells floors the second OTA's ratio above one, so a
* unity crossing may not exist.
let a3db1 = gain1 - 3
let a3db2 = gain2 - 3
meas ac f3db1 when adb1=$&a3db1 fall=1
meas ac f3db2 when adb2=$&a3db2 fall=1
let ugf1 = f3db1*10^(gain1/20)
let ugf2 = f3db2*10^(gain2/20)
meas ac lugf1 when tmag1=1 fall=1
meas ac lugf2 when tmag2=1 fall=1
meas ac lph1 find tph1 at=$&lugf1
meas ac lph2 find tph2 at=$&lugf2

let pm1 = 180 + lph1
let pm2 = 180 + lph2
if lph1 > 0
  let pm1 = lph1 - 180
end
if lph2 > 0
  let pm2 = lph2 - 180
end

let gain_db = min(gain1, gain2)
let loop_pm_deg = min(pm1, pm2)
let ugf_hz = min(ugf1, ugf2)
let loop_ugf_hz = min(lugf1, lugf2)
echo "gain_db = $&gain_db"
echo "loop_pm_deg = $&loop_pm_deg"
echo "ugf_hz = $&ugf_hz"
echo "loop_ugf_hz = $&loop_ugf_hz"
echo "gain_int1_db = $&gain1"
echo "gain_int2_db = $&gain2"
echo "pm_int1_deg = $&pm1"
echo "pm_int2_deg = $&pm2"
echo "loop_ugf_int1_hz = $&lugf1"
echo "loop_ugf_int2_hz = $&lugf2"

* Loop gain and phase for the datasheet plot (scripts/plot_datasheet.py)
set wr_singlescale
set wr_vecnames
wrdata ota_loop.txt tmag1 tph1 tmag2 tph2
.endc
.end
