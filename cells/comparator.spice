* ============================================================================
* comparator.spice    StrongARM latch, SR latch and bit latch
* ============================================================================

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------
* Clocked inverter, driving y only while en is high
.subckt comparator_tinv a y en enb vdd vss wn=0.42 wp=0.84
xmpa  up  a    vdd  vdd  sky130_fd_pr__pfet_01v8  w={wp}  l=0.15  as={0.29*wp}  ad={0.29*wp}  ps={2*(wp+0.29)}  pd={2*(wp+0.29)}
xmpe  y   enb  up   vdd  sky130_fd_pr__pfet_01v8  w={wp}  l=0.15  as={0.29*wp}  ad={0.29*wp}  ps={2*(wp+0.29)}  pd={2*(wp+0.29)}
xmne  y   en   dn   vss  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  as={0.29*wn}  ad={0.29*wn}  ps={2*(wn+0.29)}  pd={2*(wn+0.29)}
xmna  dn  a    vss  vss  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  as={0.29*wn}  ad={0.29*wn}  ps={2*(wn+0.29)}  pd={2*(wn+0.29)}
.ends comparator_tinv

* ----------------------------------------------------------------------------
* Bit latch
* ----------------------------------------------------------------------------
* Transparent while the strobe is high and ph2 and ph2d are both low. ph2d
* only guards the rising CLK edge, where the strobe and ph2 fall together and
* a strobe-and-not-ph2 window would open for a moment.
.subckt comparator_bitlatch q qb strobe ph2 ph2d out outb vdd vss

* window
xwsp   strobeb  strobe  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  as=0.24  ad=0.24  ps=2.26  pd=2.26
xwsn   strobeb  strobe  vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42
xwp1   wa       strobeb vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  as=0.24  ad=0.13  ps=2.26  pd=1.15
xwp2   wb       ph2d    wa    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  as=0.13  ad=0.13  ps=1.15  pd=1.15
xwp3   open     ph2     wb    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  as=0.13  ad=0.24  ps=1.15  pd=2.26
xwn1   open     strobeb vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42
xwn2   open     ph2d    vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42
xwn3   open     ph2     vss   vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  as=0.24  ad=0.24  ps=2.26  pd=2.26  $ closes on ph2
xwip   openb    open    vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  as=0.24  ad=0.24  ps=2.26  pd=2.26
xwin   openb    open    vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42

* input stage, sized to slew the loaded nodes well inside the window
xin    qb    bit   open   openb  vdd vss  comparator_tinv  wn=0.84 wp=1.68
xinb   q     bitb  open   openb  vdd vss  comparator_tinv  wn=0.84 wp=1.68

* keepers
xkp    bitb  bit   openb  open   vdd vss  comparator_tinv
xkpb   bit   bitb  openb  open   vdd vss  comparator_tinv

* storage loads
* 100 fF on each node, so a flip moves far more charge than the solver's
* tolerance and the held bit cannot slip in one step.
xcbit   bit   vss  sky130_fd_pr__cap_mim_m3_1  w=7     l=7
xcbitb  bitb  vss  sky130_fd_pr__cap_mim_m3_1  w=7     l=7

* output buffers, sized for the DOUT pin
xobp   out   bitb  vdd   vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  as=0.49  ad=0.49  ps=3.94  pd=3.94
xobn   out   bitb  vss   vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  as=0.24  ad=0.24  ps=2.26  pd=2.26
xoap   outb  bit   vdd   vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  as=0.49  ad=0.49  ps=3.94  pd=3.94
xoan   outb  bit   vss   vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  as=0.24  ad=0.24  ps=2.26  pd=2.26

.ends comparator_bitlatch

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------
.subckt comparator inp inn clk ph2 ph2d out outb vddd vssd

* tail switch
xtail  tail  clk   vssd  vssd  sky130_fd_pr__nfet_01v8      w=1     l=0.15  as=0.29  ad=0.29  ps=2.58  pd=2.58

* input pair
* LVT so that a 0.5 V common mode still conducts at ss_cold. W is kept at
* 1 um because the overlap capacitance sets the kickback onto the summer.
xinp   xn    inp   tail  vssd  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.5   as=0.29  ad=0.29  ps=2.58  pd=2.58
xinn   xp    inn   tail  vssd  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.5   as=0.29  ad=0.29  ps=2.58  pd=2.58

* regenerative pair, NMOS
xrnn   dn    dp    xn    vssd  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  as=0.24  ad=0.24  ps=2.26  pd=2.26
xrnp   dp    dn    xp    vssd  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  as=0.24  ad=0.24  ps=2.26  pd=2.26

* regenerative pair, PMOS
xrpn   dn    dp    vddd  vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  as=0.24  ad=0.24  ps=2.26  pd=2.26
xrpp   dp    dn    vddd  vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  as=0.24  ad=0.24  ps=2.26  pd=2.26

* reset switches
xsdn   dn    clk   vddd  vddd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42
xsdp   dp    clk   vddd  vddd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42
xsxn   xn    clk   vddd  vddd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42
xsxp   xp    clk   vddd  vddd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42

* isolation inverters
* They give dn and dp a load that does not depend on the previous decision,
* which a direct SR latch input would not. The wide NMOS puts the trip point
* low, below the common-mode dip of dn and dp during regeneration.
xisp1  sn    dn    vddd  vddd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42
xisn1  sn    dn    vssd  vssd  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  as=0.24  ad=0.24  ps=2.26  pd=2.26
xisp2  sp    dp    vddd  vddd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42
xisn2  sp    dp    vssd  vssd  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  as=0.24  ad=0.24  ps=2.26  pd=2.26

* SR latch, NOR
xsbp   qbm   sn    vddd  vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  as=0.24  ad=0.13  ps=2.26  pd=1.15
xsbq   qb    q     qbm   vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  as=0.13  ad=0.24  ps=1.15  pd=2.26
xsbn   qb    sn    vssd  vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42
xsbm   qb    q     vssd  vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42
xsqp   qm    sp    vddd  vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  as=0.24  ad=0.13  ps=2.26  pd=1.15
xsqq   q     qb    qm    vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  as=0.13  ad=0.24  ps=1.15  pd=2.26
xsqn   q     sp    vssd  vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42
xsqm   q     qb    vssd  vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42

* bit latch, the only load on q and qb
* MIM on q and qb slowed the decisions, so the storage load sits behind it.
xbit   q     qb    clk   ph2   ph2d  out   outb  vddd  vssd  comparator_bitlatch

* estimated wire load
cw1     out    vssd   5.4f
cw2     outb   vssd   5.4f

.ends comparator
