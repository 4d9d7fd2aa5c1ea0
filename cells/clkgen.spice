* ============================================================================
* clkgen.spice    Non-overlapping two-phase clock generator
* ============================================================================

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------
.subckt clkgen_inv a y vdd vss wn=0.42 wp=0.84
xmp  y  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w={wp}  l=0.15  as={0.29*wp}  ad={0.29*wp}  ps={2*(wp+0.29)}  pd={2*(wp+0.29)}
xmn  y  a  vss  vss  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  as={0.29*wn}  ad={0.29*wn}  ps={2*(wn+0.29)}  pd={2*(wn+0.29)}
.ends clkgen_inv

.subckt clkgen_nand2 a b y vdd vss
xmpa  y    a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  as=0.24  ad=0.24  ps=2.26  pd=2.26
xmpb  y    b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  as=0.24  ad=0.24  ps=2.26  pd=2.26
xmna  y    a  mid  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  as=0.13  ad=0.24  ps=1.15  pd=2.26
xmnb  mid  b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  as=0.24  ad=0.13  ps=2.26  pd=1.15
.ends clkgen_nand2

.subckt clkgen_aoi22 a1 a2 b1 b2 y vdd vss
xmpa1 up   a1  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  as=0.24  ad=0.24  ps=2.26  pd=2.26
xmpa2 up   a2  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  as=0.24  ad=0.24  ps=2.26  pd=2.26
xmpb1 y    b1  up   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  as=0.24  ad=0.24  ps=2.26  pd=2.26
xmpb2 y    b2  up   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  as=0.24  ad=0.24  ps=2.26  pd=2.26
xmna1 y    a1  na   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42
xmna2 na   a2  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42
xmnb1 y    b1  nb   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42
xmnb2 nb   b2  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42
.ends clkgen_aoi22

.subckt clkgen_nor2 a b y vdd vss
xmpa  up   a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  as=0.24  ad=0.13  ps=2.26  pd=1.15
xmpb  y    b  up   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  as=0.13  ad=0.24  ps=1.15  pd=2.26
xmna  y    a  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42
xmnb  y    b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42
.ends clkgen_nor2

* Inverter whose rising edge is slow. The pull-up runs through a long regular
* PMOS held on by vss, which works close to threshold and sets the delay on
* the few fF of the output node. No delay capacitor is needed, so each delay
* costs only a few fC per period. The delay spreads about 30:1 from ff_hot to
* ss_cold, which the phase budget absorbs.
.subckt clkgen_slowrise a y vdd vss lr=15
xmp  mid  a    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42
xmr  y    vss  mid  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l={lr}  as=0.12  ad=0.12  ps=1.42  pd=1.42  $ delay resistor
xmn  y    a    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42
.ends clkgen_slowrise

* Clocked inverter, driving y only while en is high
.subckt clkgen_tinv a y en enb vdd vss
xmpa  up  a    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42
xmpe  y   enb  up   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42
xmne  y   en   dn   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42
xmna  dn  a    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42
.ends clkgen_tinv

* Clocked inverter with a select, driving y only while en and sel are high
.subckt clkgen_tinvsel a y en enb sel selb vdd vss
xmpa  up   a     vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42
xmpe  ups  enb   up   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42
xmps  y    selb  ups  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42
xmns  y    sel   dns  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42
xmne  dns  en    dn   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42
xmna  dn   a     vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42
.ends clkgen_tinvsel

* Toggle stage of the divider, flipping in ph1 when t was high in ph2
.subckt clkgen_toggle t tb state stateb master masterb ph1 ph1b ph2 ph2b vdd
+ vss
xdmt   stateb  master   ph2   ph2b  t   tb  vdd vss  clkgen_tinvsel
xdmh   state   master   ph2   ph2b  tb  t   vdd vss  clkgen_tinvsel
xdmi   master  masterb  vdd   vss   clkgen_inv
xds    master  state    ph1   ph1b  vdd vss  clkgen_tinv
xdsi   state   stateb   vdd   vss   clkgen_inv

* 100 fF on each storage node, as in the first stage
xcm    master   vss  sky130_fd_pr__cap_mim_m3_1  w=7     l=7
xcs    state    vss  sky130_fd_pr__cap_mim_m3_1  w=7     l=7
.ends clkgen_toggle

* NOR whose rising edge is slow, with the same delay resistor as clkgen_slowrise
.subckt clkgen_slownor a b y vdd vss lr=15
xmpa  upa  a    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42
xmpb  upb  b    upa  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42
xmr   y    vss  upb  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l={lr}  as=0.12  ad=0.12  ps=1.42  pd=1.42  $ delay resistor
xmna  y    a    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42
xmnb  y    b    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42
.ends clkgen_slownor

* ----------------------------------------------------------------------------
* Generator
* ----------------------------------------------------------------------------
.subckt clkgen clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db latch chop chopb vddd
+ vssd

* input buffer
xclk1  clk    clkb   vddd vssd  clkgen_inv
xclk2  clkb   clkt   vddd vssd  clkgen_inv

* phase 1, held off until ph2d has fallen, rising edge delayed for the gap
xs1    clkt   ph2db  s1n  vddd vssd  clkgen_nand2
xg1    s1n    g1     vddd vssd  clkgen_slowrise  lr=18
xb1    g1     b1     vddd vssd  clkgen_inv
xt1    b1     t1     vddd vssd  clkgen_inv
xo1    b1     ph1    vddd vssd  clkgen_inv  wn=1 wp=2
xo1b   t1     ph1b   vddd vssd  clkgen_inv  wn=1 wp=2

* phase 1 delayed, falling edge held back
* In a clock that swaps chop, the rise waits until the new chopper set
* conducts, because the integrators must drive their outputs again before
* the sampling capacitors load them. The divider's last master holds the
* inverse of the new chop state from ph2 on, so ph1d cannot start before
* the swap.
xh1    t1     h1     vddd vssd  clkgen_slowrise  lr=5
xrd    masterb2  chop  master2  chopb  swapping  vddd vssd  clkgen_aoi22
xk1    h1     swapping  k1     vddd vssd  clkgen_nor2
xm1    k1     m1     vddd vssd  clkgen_inv
xo1d   m1     ph1d   vddd vssd  clkgen_inv  wn=1 wp=2
xo1db  k1     ph1db  vddd vssd  clkgen_inv  wn=1 wp=2

* phase 2, held off until ph1d has fallen
* The longer gap gives the comparator's slow decisions time to reach the bit
* latch, which closes on the rise of ph2.
xs2    clkb   ph1db  s2n  vddd vssd  clkgen_nand2
xg2    s2n    g2     vddd vssd  clkgen_slowrise  lr=20  $ bin limit of the 0.42 um PMOS
xb2    g2     b2     vddd vssd  clkgen_inv
xt2    b2     t2     vddd vssd  clkgen_inv
xo2    b2     ph2    vddd vssd  clkgen_inv  wn=1 wp=2
xo2b   t2     ph2b   vddd vssd  clkgen_inv  wn=1 wp=2

* phase 2 delayed, both edges held back
* The rise lags ph2 by more than the comparator bit latch needs to close and
* settle its output, so the DAC and DOUT see the same bit. The slow node d2
* drives only xh2, whose own delay resistor limits the crossover current.
xd2    b2     d2     vddd vssd  clkgen_slowrise  lr=8
xh2    d2     h2     vddd vssd  clkgen_slowrise  lr=5
xk2    h2     k2     vddd vssd  clkgen_inv
xm2    k2     m2     vddd vssd  clkgen_inv
xo2d   m2     ph2d   vddd vssd  clkgen_inv  wn=1 wp=2
xo2db  k2     ph2db  vddd vssd  clkgen_inv  wn=1 wp=2

* comparator strobe, from ph1d low to clk rising, rising edge held back a little
xl0    s2n    l0     vddd vssd  clkgen_slowrise  lr=2
xl1    l0     l1     vddd vssd  clkgen_inv
xl2    l1     latch  vddd vssd  clkgen_inv  wn=0.42 wp=0.84

* chopper divider by eight, a synchronous three-bit counter
* Every stage is clocked by ph2 and ph1, so all bits and chop change early in
* ph1. Each of the eight states is part of the count, so any power-up state
* gives the right period.

* first stage, master open in ph2, slave open in ph1
* The latches are clocked by the non-overlapping phases, so the toggle loop
* cannot race, and chop swaps early in ph1 while both integrators hold.
* Each latch is dynamic. A keeper loop lets the solver land in the other
* stable state in one step at a clock edge, even with 100 fF on the node,
* while a storage node rewritten every clock holds on its MIM for half a
* period against leakage.
xdm    stateb  master   ph2   ph2b  vddd vssd  clkgen_tinv
xdmi   master  masterb  vddd  vssd  clkgen_inv
xds    master  state    ph1   ph1b  vddd vssd  clkgen_tinv
xdsi   state   stateb   vddd  vssd  clkgen_inv

* storage loads
xcm    master   vssd  sky130_fd_pr__cap_mim_m3_1  w=7     l=7
xcs    state    vssd  sky130_fd_pr__cap_mim_m3_1  w=7     l=7

* second and third stages
xcyn   state   state1   carryb  vddd vssd  clkgen_nand2
xcy    carryb  carry    vddd    vssd  clkgen_inv
xdv1   state   stateb   state1  stateb1  master1  masterb1  ph1 ph1b ph2 ph2b
+      vddd vssd  clkgen_toggle
xdv2   carry   carryb   state2  stateb2  master2  masterb2  ph1 ph1b ph2 ph2b
+      vddd vssd  clkgen_toggle

* chop and chopb, each held off until the other has fallen
* The slow NOR sets the break-before-make gap, about as long as the ph1/ph2 gap.
xca    stateb2 chopb    chopn   vddd vssd  clkgen_slownor  lr=15
xcb    chopn   chopm    vddd    vssd  clkgen_inv
xco    chopm   chop     vddd    vssd  clkgen_inv  $ minimum, 20 fF of chopper gates and wire
xcba   state2  chop     chopbn  vddd vssd  clkgen_slownor  lr=15
xcbb   chopbn  chopbm   vddd    vssd  clkgen_inv
xcbo   chopbm  chopb    vddd    vssd  clkgen_inv  $ minimum, 20 fF of chopper gates and wire

* estimated wire load
cw1     ph1d   vssd   5.4f
cw2     ph2d   vssd   5.4f

.ends clkgen
