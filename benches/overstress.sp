overstress: bootstrapped switch gate and device stress, full-scale and over-range inputs
* ============================================================================
* overstress.sp    Bootstrapped switch stress at the pin limits
* ============================================================================
* over = 0 puts the pins at VCM +/- 0.25 V (full scale), over = 1 at VDDA
* and 0 V (the pins' absolute limits). The rest follows bootswitch_tran.
.param over = 0

* supplies, one per switch
vddp   vddp  0    {vdd}
vddn   vddn  0    {vdd}
vcmi   cmi   0    0.65

* ph1d-like phase and complement through 1 kOhm
vph    phs   0    pulse(0 {vdd} 0.2u 20n 20n 30.76u 62.5u)
vphb   phbs  0    pulse({vdd} 0 0.2u 20n 20n 30.76u 62.5u)
rph    phs   ph   1k
rphb   phbs  phb  1k

* ph2d-like phase for the stand-in DAC
vpd    pds   0    pulse(0 {vdd} 31.45u 20n 20n 30.76u 62.5u)
vpdb   pdbs  0    pulse({vdd} 0 31.45u 20n 20n 30.76u 62.5u)
rpd    pds   pd   1k
rpdb   pdbs  pdb  1k

* input pins through 10 kOhm
vover  ovr   0    {over}
binp   sp    0    v = 0.75 + v(ovr) * (v(vddp) - 0.75)
binn   sn    0    v = 0.25 - v(ovr) * 0.25
rinp   sp    ip   10k
rinn   sn    in   10k

* switches under test, sampling onto Cs1 with its far plate at VCMI
xbp    ip  op  ph  phb  vddp  0  bootswitch
xbn    in  on  ph  phb  vddn  0  bootswitch
csp    op  cmi  1p
csn    on  cmi  1p

* stand-in DAC, the opposite reference on each bottom plate during ph2
vrp    rps   0    0.25
vrn    rns   0    0.75
rrp    rps   rp   1k
rrn    rns   rn   1k
xdpn   op  pd   rp  0     sky130_fd_pr__nfet_01v8  w=1  l=0.15  as=0.29  ad=0.29  ps=2.58  pd=2.58
xdpp   op  pdb  rp  vddp  sky130_fd_pr__pfet_01v8  w=2  l=0.15  as=0.58  ad=0.58  ps=4.58  pd=4.58
xdnn   on  pd   rn  0     sky130_fd_pr__nfet_01v8  w=1  l=0.15  as=0.29  ad=0.29  ps=2.58  pd=2.58
xdnp   on  pdb  rn  vddn  sky130_fd_pr__pfet_01v8  w=2  l=0.15  as=0.58  ad=0.58  ps=4.58  pd=4.58

.control
set num_threads=1
save sp sn ip in op on ph phb vddp vddn
+ xbp.gate xbp.top xbp.bot xbp.ctl xbp.mid xbn.gate xbn.top xbn.bot xbn.ctl xbn.mid
tran 1n 187.5u 0 20n

* peak gates, after the first period as in bootswitch_tran
meas tran gate_p max v(xbp.gate) from=62.5u to=187.5u
meas tran gate_n max v(xbn.gate) from=62.5u to=187.5u
let vgate_max = max(gate_p, gate_n)

* largest voltage across any terminal pair of a bootstrap device
let stress_p = 0
let stress_p = max(stress_p, vecmax(abs(v(op) - v(xbp.gate))))
let stress_p = max(stress_p, vecmax(abs(v(op) - v(ip))))
let stress_p = max(stress_p, vecmax(abs(v(op) - 0)))
let stress_p = max(stress_p, vecmax(abs(v(xbp.gate) - v(ip))))
let stress_p = max(stress_p, vecmax(abs(v(xbp.gate) - 0)))
let stress_p = max(stress_p, vecmax(abs(v(ip) - 0)))
let stress_p = max(stress_p, vecmax(abs(v(xbp.top) - v(xbp.bot))))
let stress_p = max(stress_p, vecmax(abs(v(xbp.top) - v(xbp.gate))))
let stress_p = max(stress_p, vecmax(abs(v(xbp.top) - v(vddp))))
let stress_p = max(stress_p, vecmax(abs(v(xbp.gate) - v(vddp))))
let stress_p = max(stress_p, vecmax(abs(v(xbp.bot) - v(phb))))
let stress_p = max(stress_p, vecmax(abs(v(xbp.bot) - 0)))
let stress_p = max(stress_p, vecmax(abs(v(phb) - 0)))
let stress_p = max(stress_p, vecmax(abs(v(xbp.bot) - v(xbp.gate))))
let stress_p = max(stress_p, vecmax(abs(v(xbp.bot) - v(ip))))
let stress_p = max(stress_p, vecmax(abs(v(xbp.gate) - v(xbp.ctl))))
let stress_p = max(stress_p, vecmax(abs(v(xbp.ctl) - v(xbp.top))))
let stress_p = max(stress_p, vecmax(abs(v(xbp.ctl) - v(ph))))
let stress_p = max(stress_p, vecmax(abs(v(xbp.ctl) - v(vddp))))
let stress_p = max(stress_p, vecmax(abs(v(ph) - v(vddp))))
let stress_p = max(stress_p, vecmax(abs(v(xbp.ctl) - v(xbp.bot))))
let stress_p = max(stress_p, vecmax(abs(v(ph) - v(xbp.bot))))
let stress_p = max(stress_p, vecmax(abs(v(xbp.ctl) - 0)))
let stress_p = max(stress_p, vecmax(abs(v(ph) - 0)))
let stress_p = max(stress_p, vecmax(abs(v(xbp.gate) - v(xbp.mid))))
let stress_p = max(stress_p, vecmax(abs(v(vddp) - v(xbp.mid))))
let stress_p = max(stress_p, vecmax(abs(v(vddp) - 0)))
let stress_p = max(stress_p, vecmax(abs(v(xbp.mid) - 0)))
let stress_p = max(stress_p, vecmax(abs(v(xbp.mid) - v(phb))))

let stress_n = 0
let stress_n = max(stress_n, vecmax(abs(v(on) - v(xbn.gate))))
let stress_n = max(stress_n, vecmax(abs(v(on) - v(in))))
let stress_n = max(stress_n, vecmax(abs(v(on) - 0)))
let stress_n = max(stress_n, vecmax(abs(v(xbn.gate) - v(in))))
let stress_n = max(stress_n, vecmax(abs(v(xbn.gate) - 0)))
let stress_n = max(stress_n, vecmax(abs(v(in) - 0)))
let stress_n = max(stress_n, vecmax(abs(v(xbn.top) - v(xbn.bot))))
let stress_n = max(stress_n, vecmax(abs(v(xbn.top) - v(xbn.gate))))
let stress_n = max(stress_n, vecmax(abs(v(xbn.top) - v(vddn))))
let stress_n = max(stress_n, vecmax(abs(v(xbn.gate) - v(vddn))))
let stress_n = max(stress_n, vecmax(abs(v(xbn.bot) - v(phb))))
let stress_n = max(stress_n, vecmax(abs(v(xbn.bot) - 0)))
let stress_n = max(stress_n, vecmax(abs(v(phb) - 0)))
let stress_n = max(stress_n, vecmax(abs(v(xbn.bot) - v(xbn.gate))))
let stress_n = max(stress_n, vecmax(abs(v(xbn.bot) - v(in))))
let stress_n = max(stress_n, vecmax(abs(v(xbn.gate) - v(xbn.ctl))))
let stress_n = max(stress_n, vecmax(abs(v(xbn.ctl) - v(xbn.top))))
let stress_n = max(stress_n, vecmax(abs(v(xbn.ctl) - v(ph))))
let stress_n = max(stress_n, vecmax(abs(v(xbn.ctl) - v(vddn))))
let stress_n = max(stress_n, vecmax(abs(v(ph) - v(vddn))))
let stress_n = max(stress_n, vecmax(abs(v(xbn.ctl) - v(xbn.bot))))
let stress_n = max(stress_n, vecmax(abs(v(ph) - v(xbn.bot))))
let stress_n = max(stress_n, vecmax(abs(v(xbn.ctl) - 0)))
let stress_n = max(stress_n, vecmax(abs(v(ph) - 0)))
let stress_n = max(stress_n, vecmax(abs(v(xbn.gate) - v(xbn.mid))))
let stress_n = max(stress_n, vecmax(abs(v(vddn) - v(xbn.mid))))
let stress_n = max(stress_n, vecmax(abs(v(vddn) - 0)))
let stress_n = max(stress_n, vecmax(abs(v(xbn.mid) - 0)))
let stress_n = max(stress_n, vecmax(abs(v(xbn.mid) - v(phb))))
let vmax_across = max(stress_p, stress_n)

meas tran vin_high find v(sp) at=100u
meas tran vin_low find v(sn) at=100u
echo "vin_high_v = $&vin_high"
echo "vin_low_v = $&vin_low"
echo "vgate_max = $&vgate_max"
echo "vgate_high_input = $&gate_p"
echo "vgate_low_input = $&gate_n"
echo "vmax_across = $&vmax_across"
echo "vmax_across_high_input = $&stress_p"
echo "vmax_across_low_input = $&stress_n"
.endc
.end
