switch_table: on-resistance and off leakage of each switch type
* ============================================================================
* switch_table.sp    On-resistance and leakage of every switch type
* ============================================================================
* A switch alone is not a subcircuit, so each device below is copied from its
* cell with the same flavour, size and junction areas. The bias cell sets the
* VCMI and nb levels of the corner.

* ----------------------------------------------------------------------------
* Supply, bias and levels
* ----------------------------------------------------------------------------
vdda   vdda  0  {vdd}
iref   0     ibias  50n
rref   ibias 0      100meg
xbias  ibias pb pc nb nc vcmi vdda 0  bias
.nodeset v(nb)=0.43 v(pb)=0.62 v(pc)=0.49 v(nc)=0.52 v(vcmi)=0.45

* Buffered copies, so the test currents do not load the bias cell
blcmi  lcmi  0  v = v(vcmi)
blnb   lnb   0  v = v(nb)
vlvcm  lvcm  0  0.5
vlrp   lrp   0  0.75
vlrn   lrn   0  0.25

vgon   gon   0  {vdd}
vgoff  goff  0  0

* ----------------------------------------------------------------------------
* On state: far side at the level, held side 1 mV above it
* ----------------------------------------------------------------------------
* Integrator 1 top plates, PMOS lvt 1/0.35 at VCMI
bh1    h1s  0  v = v(lcmi) + 1m
vm1    h1s  h1  0
xon1   h1   goff  lcmi  vdda  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35  as=0.29   ad=0.29   ps=2.58  pd=2.58

* Integrator 2 top plates, PMOS lvt 0.42/0.35 at VCMI
bh2    h2s  0  v = v(lcmi) + 1m
vm2    h2s  h2  0
xon2   h2   goff  lcmi  vdda  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  as=0.122  ad=0.122  ps=1.42  pd=1.42

* DAC to VREFP, PMOS lvt 2/0.35 at 0.75 V
bh3    h3s  0  v = v(lrp) + 1m
vm3    h3s  h3  0
xon3   h3   goff  lrp   vdda  sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.35  as=0.58   ad=0.58   ps=4.58  pd=4.58

* DAC to VREFN, NMOS lvt 1/0.15 at 0.25 V
bh4    h4s  0  v = v(lrn) + 1m
vm4    h4s  h4  0
xon4   h4   gon   lrn   0     sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  as=0.29   ad=0.29   ps=2.58  pd=2.58

* Transmission gates, lvt 0.42/0.15 and 0.42/0.35, at VCM, VCMI, nb,
* 0.25 V and 0.75 V
bh5    h5s  0  v = v(lvcm) + 1m
vm5    h5s  h5  0
xon5n  h5   gon   lvcm  0     sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  as=0.122  ad=0.122  ps=1.42  pd=1.42
xon5p  h5   goff  lvcm  vdda  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  as=0.122  ad=0.122  ps=1.42  pd=1.42

bh6    h6s  0  v = v(lcmi) + 1m
vm6    h6s  h6  0
xon6n  h6   gon   lcmi  0     sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  as=0.122  ad=0.122  ps=1.42  pd=1.42
xon6p  h6   goff  lcmi  vdda  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  as=0.122  ad=0.122  ps=1.42  pd=1.42

bh7    h7s  0  v = v(lnb) + 1m
vm7    h7s  h7  0
xon7n  h7   gon   lnb   0     sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  as=0.122  ad=0.122  ps=1.42  pd=1.42
xon7p  h7   goff  lnb   vdda  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  as=0.122  ad=0.122  ps=1.42  pd=1.42

bh8    h8s  0  v = v(lrn) + 1m
vm8    h8s  h8  0
xon8n  h8   gon   lrn   0     sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  as=0.122  ad=0.122  ps=1.42  pd=1.42
xon8p  h8   goff  lrn   vdda  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  as=0.122  ad=0.122  ps=1.42  pd=1.42

bh9    h9s  0  v = v(lrp) + 1m
vm9    h9s  h9  0
xon9n  h9   gon   lrp   0     sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  as=0.122  ad=0.122  ps=1.42  pd=1.42
xon9p  h9   goff  lrp   vdda  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  as=0.122  ad=0.122  ps=1.42  pd=1.42

* ----------------------------------------------------------------------------
* Off state: held side 0.25 V above and below the level
* ----------------------------------------------------------------------------
* The DAC switches hold the other reference, 0.5 V away, while the input is
* sampled. Each meter reads the channel and the drain junction together.
bu1    u1s  0  v = v(lcmi) + 0.25
vu1    u1s  u1  0
xoffu1 u1   vdda  lcmi  vdda  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35  as=0.29   ad=0.29   ps=2.58  pd=2.58
bd1    d1s  0  v = v(lcmi) - 0.25
vd1    d1s  d1  0
xoffd1 d1   vdda  lcmi  vdda  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35  as=0.29   ad=0.29   ps=2.58  pd=2.58

bu2    u2s  0  v = v(lcmi) + 0.25
vu2    u2s  u2  0
xoffu2 u2   vdda  lcmi  vdda  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  as=0.122  ad=0.122  ps=1.42  pd=1.42
bd2    d2s  0  v = v(lcmi) - 0.25
vd2    d2s  d2  0
xoffd2 d2   vdda  lcmi  vdda  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  as=0.122  ad=0.122  ps=1.42  pd=1.42

vd3    lrn  d3  0
xoffd3 d3   vdda  lrp   vdda  sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.35  as=0.58   ad=0.58   ps=4.58  pd=4.58

vu4    lrp  u4  0
xoffu4 u4   0     lrn   0     sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  as=0.29   ad=0.29   ps=2.58  pd=2.58

bu5    u5s  0  v = v(lvcm) + 0.25
vu5    u5s  u5  0
xu5n   u5   0     lvcm  0     sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  as=0.122  ad=0.122  ps=1.42  pd=1.42
xu5p   u5   vdda  lvcm  vdda  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  as=0.122  ad=0.122  ps=1.42  pd=1.42
bd5    d5s  0  v = v(lvcm) - 0.25
vd5    d5s  d5  0
xd5n   d5   0     lvcm  0     sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  as=0.122  ad=0.122  ps=1.42  pd=1.42
xd5p   d5   vdda  lvcm  vdda  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  as=0.122  ad=0.122  ps=1.42  pd=1.42

bu6    u6s  0  v = v(lcmi) + 0.25
vu6    u6s  u6  0
xu6n   u6   0     lcmi  0     sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  as=0.122  ad=0.122  ps=1.42  pd=1.42
xu6p   u6   vdda  lcmi  vdda  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  as=0.122  ad=0.122  ps=1.42  pd=1.42
bd6    d6s  0  v = v(lcmi) - 0.25
vd6    d6s  d6  0
xd6n   d6   0     lcmi  0     sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  as=0.122  ad=0.122  ps=1.42  pd=1.42
xd6p   d6   vdda  lcmi  vdda  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  as=0.122  ad=0.122  ps=1.42  pd=1.42

bu7    u7s  0  v = v(lnb) + 0.25
vu7    u7s  u7  0
xu7n   u7   0     lnb   0     sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  as=0.122  ad=0.122  ps=1.42  pd=1.42
xu7p   u7   vdda  lnb   vdda  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  as=0.122  ad=0.122  ps=1.42  pd=1.42
bd7    d7s  0  v = v(lnb) - 0.25
vd7    d7s  d7  0
xd7n   d7   0     lnb   0     sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  as=0.122  ad=0.122  ps=1.42  pd=1.42
xd7p   d7   vdda  lnb   vdda  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  as=0.122  ad=0.122  ps=1.42  pd=1.42

.control
set num_threads=1
op

* Levels of this corner
echo "vcmi_v = $&v(vcmi)"
echo "nb_v = $&v(nb)"

* On-resistance in kOhm
let ron_top1 = 1e-3/abs(i(vm1))/1e3
let ron_top2 = 1e-3/abs(i(vm2))/1e3
let ron_dacp = 1e-3/abs(i(vm3))/1e3
let ron_dacn = 1e-3/abs(i(vm4))/1e3
let ron_tg_vcm = 1e-3/abs(i(vm5))/1e3
let ron_tg_vcmi = 1e-3/abs(i(vm6))/1e3
let ron_tg_nb = 1e-3/abs(i(vm7))/1e3
let ron_tg_lo = 1e-3/abs(i(vm8))/1e3
let ron_tg_hi = 1e-3/abs(i(vm9))/1e3
let ron_tg_input = max(max(ron_tg_lo, ron_tg_hi), ron_tg_vcm)
echo "ron_top1_kohm = $&ron_top1"
echo "ron_top2_kohm = $&ron_top2"
echo "ron_dacp_kohm = $&ron_dacp"
echo "ron_dacn_kohm = $&ron_dacn"
echo "ron_tg_vcm_kohm = $&ron_tg_vcm"
echo "ron_tg_vcmi_kohm = $&ron_tg_vcmi"
echo "ron_tg_nb_kohm = $&ron_tg_nb"
echo "ron_tg_025_kohm = $&ron_tg_lo"
echo "ron_tg_075_kohm = $&ron_tg_hi"
echo "ron_tg_input_kohm = $&ron_tg_input"

* Off leakage in pA, worse of the two signs
let leak_top1 = 1e12*max(abs(i(vu1)), abs(i(vd1)))
let leak_top2 = 1e12*max(abs(i(vu2)), abs(i(vd2)))
let leak_dacp = 1e12*abs(i(vd3))
let leak_dacn = 1e12*abs(i(vu4))
let leak_tg_vcm = 1e12*max(abs(i(vu5)), abs(i(vd5)))
let leak_tg_vcmi = 1e12*max(abs(i(vu6)), abs(i(vd6)))
let leak_tg_nb = 1e12*max(abs(i(vu7)), abs(i(vd7)))
echo "leak_top1_pa = $&leak_top1"
echo "leak_top2_pa = $&leak_top2"
echo "leak_dacp_pa = $&leak_dacp"
echo "leak_dacn_pa = $&leak_dacn"
echo "leak_tg_vcm_pa = $&leak_tg_vcm"
echo "leak_tg_vcmi_pa = $&leak_tg_vcmi"
echo "leak_tg_nb_pa = $&leak_tg_nb"
.endc
.end
