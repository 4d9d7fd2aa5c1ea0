* cmfb_loop: CMFB loop phase margin, both integrators, both phases

* ============================================================================
* Supplies and references
* ============================================================================
vdda    vdda    0       {vdd}

* Bias current, 50 nA into the pin with 100 MOhm across it
iref    0       ibias   50n
rref    ibias   0       100meg

* Common-mode target and reference plates, 0.5 V through 1 kOhm
vref    vrefsrc 0       0.5
rvcm    vrefsrc vcm     1k

* Clock levels held static, through 1 kOhm: set a in ph1, set b in ph2
vlo     lo      0       0
vhi     hi      0       {vdd}
ra1     hi      a_ph1   1k
ra2     lo      a_ph1b  1k
ra3     lo      a_ph2   1k
ra4     hi      a_ph2b  1k
rb1     lo      b_ph1   1k
rb2     hi      b_ph1b  1k
rb3     hi      b_ph2   1k
rb4     lo      b_ph2b  1k

* ============================================================================
* Bias
* ============================================================================
xbias   ibias pb pc nb nc vcmi vdda 0  bias

* ============================================================================
* Integrator 1 in ph1: holding, sampled by integrator 2 and the summer
* ============================================================================
xota11  x11p x11n o11p o11n g11 pb pc nb nc vdda vdda 0         ota
xcmfb11 o11p o11n c11 vcm nb a_ph1 a_ph1b a_ph2 a_ph2b vdda 0  cmfb
xci11p  o11p  x11n  sky130_fd_pr__cap_mim_m3_1  w=44.57  l=44.57
xci11n  o11n  x11p  sky130_fd_pr__cap_mim_m3_1  w=44.57  l=44.57
xcs2p11 o11p  r11p  sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
xcs2n11 o11n  r11n  sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
xcsm11p o11p  0     sky130_fd_pr__cap_mim_m3_1  w=9.85   l=9.85
xcsm11n o11n  0     sky130_fd_pr__cap_mim_m3_1  w=9.85   l=9.85
xcw11p  o11p  0     sky130_fd_pr__cap_mim_m3_1  w=8.51   l=8.51
xcw11n  o11n  0     sky130_fd_pr__cap_mim_m3_1  w=8.51   l=8.51
rr11p   r11p  vrefsrc  1k
rr11n   r11n  vrefsrc  1k

* ============================================================================
* Integrator 1 in ph2: integrating
* ============================================================================
xota12  x12p x12n o12p o12n g12 pb pc nb nc vdda vdda 0         ota
xcmfb12 o12p o12n c12 vcm nb b_ph1 b_ph1b b_ph2 b_ph2b vdda 0  cmfb
xci12p  o12p  x12n  sky130_fd_pr__cap_mim_m3_1  w=44.57  l=44.57
xci12n  o12n  x12p  sky130_fd_pr__cap_mim_m3_1  w=44.57  l=44.57
xcs12p  x12p  s12p  sky130_fd_pr__cap_mim_m3_1  w=22.21  l=22.21
xcs12n  x12n  s12n  sky130_fd_pr__cap_mim_m3_1  w=22.21  l=22.21
xcg12p  x12p  t12p  sky130_fd_pr__cap_mim_m3_1  w=3.43   l=3.43
xcg12n  x12n  t12n  sky130_fd_pr__cap_mim_m3_1  w=3.43   l=3.43
xcw12p  o12p  0     sky130_fd_pr__cap_mim_m3_1  w=8.51   l=8.51
xcw12n  o12n  0     sky130_fd_pr__cap_mim_m3_1  w=8.51   l=8.51
rs12p   s12p  vrefsrc  1k
rs12n   s12n  vrefsrc  1k
rt12p   t12p  vrefsrc  1k
rt12n   t12n  vrefsrc  1k

* ============================================================================
* Integrator 2 in ph1: holding, sampled by the summer and Cg
* ============================================================================
xota21  x21p x21n o21p o21n g21 pb pc nb nc vdda vdda 0         ota
xcmfb21 o21p o21n c21 vcm nb a_ph1 a_ph1b a_ph2 a_ph2b vdda 0  cmfb
xci21p  o21p  x21n  sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66
xci21n  o21n  x21p  sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66
xcsm21p o21p  0     sky130_fd_pr__cap_mim_m3_1  w=9.85   l=9.85
xcsm21n o21n  0     sky130_fd_pr__cap_mim_m3_1  w=9.85   l=9.85
xcg21p  o21p  r21p  sky130_fd_pr__cap_mim_m3_1  w=3.43   l=3.43
xcg21n  o21n  r21n  sky130_fd_pr__cap_mim_m3_1  w=3.43   l=3.43
xcw21p  o21p  0     sky130_fd_pr__cap_mim_m3_1  w=8.51   l=8.51
xcw21n  o21n  0     sky130_fd_pr__cap_mim_m3_1  w=8.51   l=8.51
rr21p   r21p  vrefsrc  1k
rr21n   r21n  vrefsrc  1k

* ============================================================================
* Integrator 2 in ph2: integrating
* ============================================================================
xota22  x22p x22n o22p o22n g22 pb pc nb nc vdda vdda 0         ota
xcmfb22 o22p o22n c22 vcm nb b_ph1 b_ph1b b_ph2 b_ph2b vdda 0  cmfb
xci22p  o22p  x22n  sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66
xci22n  o22n  x22p  sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66
xcs22p  x22p  s22p  sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
xcs22n  x22n  s22n  sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
xcw22p  o22p  0     sky130_fd_pr__cap_mim_m3_1  w=8.51   l=8.51
xcw22n  o22n  0     sky130_fd_pr__cap_mim_m3_1  w=8.51   l=8.51
rs22p   s22p  vrefsrc  1k
rs22n   s22n  vrefsrc  1k

* ============================================================================
* Power-up: integrator 1 clocked from a supply ramp, own bias
* ============================================================================
* Checks that the bias starts and that the switched-capacitor CMFB settles
* the output common mode. The sampling capacitors' top plates swap between
* VCMI and the virtual grounds through kit transmission gates, so the wells
* are charged the way the modulator charges them.
vramp   vddr    0       pwl(0 0 20u {vdd})
iramp   0       ibiasr  pwl(0 0 20u 50n)
rramp   ibiasr  0       100meg

vck1    k1      0       pulse(0 {vdd} 0.5u 20n 20n 30.23u 62.5u)
vck1b   k1b     0       pulse({vdd} 0 0.5u 20n 20n 30.23u 62.5u)
vck2    k2      0       pulse(0 {vdd} 31.75u 20n 20n 30.23u 62.5u)
vck2b   k2b     0       pulse({vdd} 0 31.75u 20n 20n 30.23u 62.5u)
rck1    k1      r_ph1   1k
rck1b   k1b     r_ph1b  1k
rck2    k2      r_ph2   1k
rck2b   k2b     r_ph2b  1k

xbiasr  ibiasr pbr pcr nbr ncr vcmir vddr 0  bias
xotar   xrp xrn orp orn cmcr pbr pcr nbr ncr vddr vddr 0           ota
xcmfbr  orp orn cmcr vcm nbr r_ph1 r_ph1b r_ph2 r_ph2b vddr 0      cmfb
xcirp   orp   xrn   sky130_fd_pr__cap_mim_m3_1  w=44.57  l=44.57
xcirn   orn   xrp   sky130_fd_pr__cap_mim_m3_1  w=44.57  l=44.57
xcsrp   trp   srp   sky130_fd_pr__cap_mim_m3_1  w=22.21  l=22.21
xcsrn   trn   srn   sky130_fd_pr__cap_mim_m3_1  w=22.21  l=22.21
xcwrp   orp   0     sky130_fd_pr__cap_mim_m3_1  w=8.51   l=8.51
xcwrn   orn   0     sky130_fd_pr__cap_mim_m3_1  w=8.51   l=8.51
rsrp    srp   vrefsrc  1k
rsrn    srn   vrefsrc  1k

* Sampling-plate switches: to VCMI in ph1, to the virtual grounds in ph2
xt1pn   trp   r_ph1   vcmir  0     sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  nf=1  as=0.1218  ad=0.1218  ps=1.42  pd=1.42
xt1pp   trp   r_ph1b  vcmir  vddr  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  nf=1  as=0.1218  ad=0.1218  ps=1.42  pd=1.42
xt1nn   trn   r_ph1   vcmir  0     sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  nf=1  as=0.1218  ad=0.1218  ps=1.42  pd=1.42
xt1np   trn   r_ph1b  vcmir  vddr  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  nf=1  as=0.1218  ad=0.1218  ps=1.42  pd=1.42
xt2pn   trp   r_ph2   xrp    0     sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  nf=1  as=0.1218  ad=0.1218  ps=1.42  pd=1.42
xt2pp   trp   r_ph2b  xrp    vddr  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  nf=1  as=0.1218  ad=0.1218  ps=1.42  pd=1.42
xt2nn   trn   r_ph2   xrn    0     sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  nf=1  as=0.1218  ad=0.1218  ps=1.42  pd=1.42
xt2np   trn   r_ph2b  xrn    vddr  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  nf=1  as=0.1218  ad=0.1218  ps=1.42  pd=1.42

* ============================================================================
* Loop probes at cmc and DC point holders
* ============================================================================
* Voltage and current injection between the CMFB output (c) and the OTA's
* cmc gate (g). The inductors (bench only) set the virtual grounds to VCMI
* and close the common-mode loop at DC the way the switched capacitors do
* on average, holding the output common mode at vcm. At 0.1 Hz and above
* they are open. Their outputs are held at or above 0 V, as the CMFB's
* capacitors hold cmc (see ota_ac.sp).
vinj11  g11   c11   dc 0 ac 0
iinj11  0     g11   dc 0 ac 0
vinj12  g12   c12   dc 0 ac 0
iinj12  0     g12   dc 0 ac 0
vinj21  g21   c21   dc 0 ac 0
iinj21  0     g21   dc 0 ac 0
vinj22  g22   c22   dc 0 ac 0
iinj22  0     g22   dc 0 ac 0

bcm11   d11   0     v = max(v(nb) + 0.5*(v(o11p) + v(o11n)) - v(vcm), 0)
bcm12   d12   0     v = max(v(nb) + 0.5*(v(o12p) + v(o12n)) - v(vcm), 0)
bcm21   d21   0     v = max(v(nb) + 0.5*(v(o21p) + v(o21n)) - v(vcm), 0)
bcm22   d22   0     v = max(v(nb) + 0.5*(v(o22p) + v(o22n)) - v(vcm), 0)
lcm11   d11   g11   1e15
lcm12   d12   g12   1e15
lcm21   d21   g21   1e15
lcm22   d22   g22   1e15

lvg11p  x11p  vcmi  1e15
lvg11n  x11n  vcmi  1e15
lvg12p  x12p  vcmi  1e15
lvg12n  x12n  vcmi  1e15
lvg21p  x21p  vcmi  1e15
lvg21n  x21n  vcmi  1e15
lvg22p  x22p  vcmi  1e15
lvg22n  x22n  vcmi  1e15

* ============================================================================
* Analyses
* ============================================================================
.control
set num_threads=1
save v(orp) v(orn) v(vcmir) v(nbr) v(pbr) v(g11) v(c11) v(g12) v(c12) v(g21) v(c21) v(g22) v(c22) i(vinj11) i(vinj12) i(vinj21) i(vinj22) v(o11p) v(o11n) v(o12p) v(o12n) v(nb)

op
let vocm = 0.5*(v(o12p) + v(o12n))
echo "vocm = $&vocm"
echo "cmc_v = $&v(g12)"

* Voltage injection
alter @vinj11[acmag] = 1
alter @vinj12[acmag] = 1
alter @vinj21[acmag] = 1
alter @vinj22[acmag] = 1
ac dec 20 0.1 100meg
let tv11 = -v(c11)/v(g11)
let tv12 = -v(c12)/v(g12)
let tv21 = -v(c21)/v(g21)
let tv22 = -v(c22)/v(g22)

* Current injection
alter @vinj11[acmag] = 0
alter @vinj12[acmag] = 0
alter @vinj21[acmag] = 0
alter @vinj22[acmag] = 0
alter @iinj11[acmag] = 1
alter @iinj12[acmag] = 1
alter @iinj21[acmag] = 1
alter @iinj22[acmag] = 1
ac dec 20 0.1 100meg

* Loop gain from both injections, then crossover and phase margin
foreach case 11 12 21 22
  let ti = i(vinj$case)/(1 - i(vinj$case))
  let tv = ac1.tv$case
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tmag$case = mag(t)
  let tph$case = 180/pi*phase(t)
  let tdc$case = db(t)
end
meas ac t0_11 find tdc11 at=1
meas ac t0_12 find tdc12 at=1
meas ac t0_21 find tdc21 at=1
meas ac t0_22 find tdc22 at=1
meas ac f11 when tmag11=1 fall=1
meas ac f12 when tmag12=1 fall=1
meas ac f21 when tmag21=1 fall=1
meas ac f22 when tmag22=1 fall=1
meas ac p11 find tph11 at=$&f11
meas ac p12 find tph12 at=$&f12
meas ac p21 find tph21 at=$&f21
meas ac p22 find tph22 at=$&f22

let pm11 = 180 + p11
let pm12 = 180 + p12
let pm21 = 180 + p21
let pm22 = 180 + p22
if p11 > 0
  let pm11 = p11 - 180
end
if p12 > 0
  let pm12 = p12 - 180
end
if p21 > 0
  let pm21 = p21 - 180
end
if p22 > 0
  let pm22 = p22 - 180
end
let pm_deg = min(min(pm11, pm12), min(pm21, pm22))
echo "pm_deg = $&pm_deg"
echo "pm_int1_ph1_deg = $&pm11"
echo "pm_int1_ph2_deg = $&pm12"
echo "pm_int2_ph1_deg = $&pm21"
echo "pm_int2_ph2_deg = $&pm22"
echo "ugf_int1_ph1_hz = $&f11"
echo "ugf_int1_ph2_hz = $&f12"
echo "ugf_int2_ph1_hz = $&f21"
echo "ugf_int2_ph2_hz = $&f22"
echo "dc_loop_int1_ph1_db = $&t0_11"

* Power-up transient
* The DC holders drop to 1e6 H for the transient, because 1e15 H stalls
* the first time step.
alter @lcm11[inductance] = 1e6
alter @lcm12[inductance] = 1e6
alter @lcm21[inductance] = 1e6
alter @lcm22[inductance] = 1e6
alter @lvg11p[inductance] = 1e6
alter @lvg11n[inductance] = 1e6
alter @lvg12p[inductance] = 1e6
alter @lvg12n[inductance] = 1e6
alter @lvg21p[inductance] = 1e6
alter @lvg21n[inductance] = 1e6
alter @lvg22p[inductance] = 1e6
alter @lvg22n[inductance] = 1e6
tran 0.1u 1.5m 0 0.5u
let vocmr = 0.5*(v(orp) + v(orn))
meas tran startup_vocm find vocmr at=1.49m
meas tran startup_vcmi find v(vcmir) at=1.49m
let vocm_err = abs(vocmr - startup_vocm)
meas tran startup_settle when vocm_err=0.01 fall=last
let startup_settle_us = 1e6*startup_settle
echo "startup_vocm_v = $&startup_vocm"
echo "startup_vcmi_v = $&startup_vcmi"
echo "startup_settle_us = $&startup_settle_us"
.endc
.end
