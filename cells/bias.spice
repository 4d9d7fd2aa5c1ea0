* ============================================================================
* bias.spice    OTA bias lines and input common-mode reference
* ============================================================================
.subckt bias ibias pb pc nb nc vcmi vdda vssa

* Input diode, 50 nA
* A quarter of a folding sink in the same units, so each sink copies four
* times the input. Twice the first cut's ratio settles each DAC step to
* 1 % at ss_cold.
* The gate is tied to the pin through a short poly resistor, because nb
* leaves the cell as its own net. It carries no DC current.
xdin   ibias  nb    vssa  vssa  sky130_fd_pr__nfet_01v8      w=2.5   l=4   nf=1  m=2  mult=2  as=0.725   ad=0.725   ps=5.58  pd=5.58
xrnb  ibias  nb  vssa  sky130_fd_pr__res_high_po  w=0.35  l=10

* PMOS reference, 25 nA
* Cascoded, so the reference current and pb do not move with the supply.
xpbn   pbs    nb    vssa  vssa  sky130_fd_pr__nfet_01v8      w=2.5   l=4   nf=1  m=2  mult=2  as=0.725   ad=0.725   ps=5.58  pd=5.58
xpbc   pb     nc    pbs   vssa  sky130_fd_pr__nfet_01v8_lvt  w=2     l=1   nf=1       as=0.58    ad=0.58    ps=4.58  pd=4.58
* Start-up: the cascode's gate nc comes from pb, so pb at vdda with nc at 0
* is a second stable state. This stack lifts nc until pb pulls down. It is
* two long devices in series, because its leakage in normal operation
* follows the supply and would carry ripple into nc.
xstart1 vdda  pb    stk   vssa  sky130_fd_pr__nfet_01v8      w=0.42  l=10  nf=1       as=0.1218  ad=0.1218  ps=1.42  pd=1.42
xstart2 stk   pb    nc    vssa  sky130_fd_pr__nfet_01v8      w=0.42  l=10  nf=1       as=0.1218  ad=0.1218  ps=1.42  pd=1.42
xpbd   pb     pb    vdda  vdda  sky130_fd_pr__pfet_01v8_lvt  w=2     l=4   nf=1  m=2  mult=2  as=0.58    ad=0.58    ps=4.58  pd=4.58

* NMOS cascode bias, 12.5 nA
* A narrow regular-VT diode against the wide lvt cascodes leaves about
* 160 mV on the folding sinks, and the two flavours track over corners.
* Cascoded, so nc does not follow the supply.
xncp   ncs    pb    vdda  vdda  sky130_fd_pr__pfet_01v8_lvt  w=2     l=4   nf=1  m=1  mult=1  as=0.58    ad=0.58    ps=4.58  pd=4.58
xncc   nc     pc    ncs   vdda  sky130_fd_pr__pfet_01v8_lvt  w=1     l=1   nf=1       as=0.29    ad=0.29    ps=2.58  pd=2.58
xncd   nc     nc    vssa  vssa  sky130_fd_pr__nfet_01v8      w=0.42  l=4   nf=1       as=0.1218  ad=0.1218  ps=1.42  pd=1.42

* PMOS cascode bias, 12.5 nA
* A narrow long diode against the wide cascodes leaves about 150 mV on the
* output sources.
xpcn   pcs    nb    vssa  vssa  sky130_fd_pr__nfet_01v8      w=2.5   l=4   nf=1  m=1  mult=1  as=0.725   ad=0.725   ps=5.58  pd=5.58
xpcc   pc     nc    pcs   vssa  sky130_fd_pr__nfet_01v8_lvt  w=1     l=1   nf=1       as=0.29    ad=0.29    ps=2.58  pd=2.58
xpcd   pc     pc    vdda  vdda  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8   nf=1       as=0.1218  ad=0.1218  ps=1.42  pd=1.42

* Input common-mode replica, 50 nA
* Two thirds of one input device's width at its length, with its well on
* its source, so VCMI follows the input pair's source over process and
* temperature. Four units on 20 um run 14 % below the pair's current
* density (seven units on 30 um), which leaves the pair's source
* 5 to 6 mV above its wells, far short of junction conduction, and saves
* the 37 nA of a full copy.
xcmis  vcmi   pb    vdda  vdda  sky130_fd_pr__pfet_01v8_lvt  w=2     l=4   nf=1  m=4  mult=4  as=0.58    ad=0.58    ps=4.58  pd=4.58
xcmir  vssa   vssa  vcmi  vcmi  sky130_fd_pr__pfet_01v8_lvt  w=20    l=20  nf=2       as=2.9     ad=5.8     ps=20.58 pd=41.16

* Decoupling
* pb is held to vdda so that the PMOS sources keep their VSG when the supply
* moves.
xcvcmi  vcmi  vssa  sky130_fd_pr__cap_mim_m3_1  w=31.47  l=31.47
xcpb    pb    vdda  sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66
xcnb    nb    vssa  sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66

* Estimated wire loads
cwpb    pb    vssa  10f
cwpc    pc    vssa  10f
cwnb    nb    vssa  10f
cwnc    nc    vssa  10f
cwvcmi  vcmi  vssa  10f
.ends bias
