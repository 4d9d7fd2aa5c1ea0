* ota_ac: OTA gain and integrator loop phase margin in ph2
.include $ROOT/benches/ota_fixture.sp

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
