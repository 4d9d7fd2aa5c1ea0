* ============================================================================
* ota_fixture.sp    Both integrators' OTAs held in ph2, with holders
* ============================================================================
* The forcing sources on the holders sit at 0 V here. The model's testbench
* sweeps them for the output swing.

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
bvg1p   vgd1p 0     v = v(vcmi) + 0.5*(v(o1n) - v(o1p) - v(force1))
bvg1n   vgd1n 0     v = v(vcmi) + 0.5*(v(o1p) - v(o1n) + v(force1))
vforce1 force1 0    0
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
bvg2p   vgd2p 0     v = v(vcmi) + 0.5*(v(o2n) - v(o2p) - v(force2))
bvg2n   vgd2n 0     v = v(vcmi) + 0.5*(v(o2p) - v(o2n) + v(force2))
vforce2 force2 0    0
lvg2p   vgd2p y2p   1e15
lvg2n   vgd2n y2n   1e15
bcm2    cmd2  0     v = max(v(nb) + 0.5*(v(o2p) + v(o2n)) - v(vcm), 0)
lcm2    cmd2  cmc2  1e15

* ============================================================================
* Analyses
* ============================================================================
