* ============================================================================
* ota.spice    Bulk-driven PMOS folded-cascode OTA
* ============================================================================
.subckt ota inp inn outp outn cmc pb pc nb nc vddt vdda vssa

* Input pair
* Each device sits in its own n-well, which is the input, with its gate tied
* low. 600 um2 a side, because the threshold mismatch of a bulk-driven device
* reaches the input multiplied by gm/gmb, about three. W/L = 1.5 keeps VSG
* near 0.44 V at tt and 0.28 V at ff_hot, which still leaves the pair 120 mV
* of drain-source voltage above the folding nodes.
* Each side is drawn as two halves in separate wells, in the order A B B A
* (A the inp half), so the two sides share a centroid. A half is two 7.5 um
* fingers round a shared source, to keep the source-well junction small,
* because a negative kick on the well forward-biases it.
xinp1   foldn  vssa  tail   inp   sky130_fd_pr__pfet_01v8_lvt  w=15   l=20  nf=2                 as=2.175   ad=4.35    ps=15.58  pd=31.16
xinp2   foldn  vssa  tail   inp   sky130_fd_pr__pfet_01v8_lvt  w=15   l=20  nf=2                 as=2.175   ad=4.35    ps=15.58  pd=31.16
xinn1   foldp  vssa  tail   inn   sky130_fd_pr__pfet_01v8_lvt  w=15   l=20  nf=2                 as=2.175   ad=4.35    ps=15.58  pd=31.16
xinn2   foldp  vssa  tail   inn   sky130_fd_pr__pfet_01v8_lvt  w=15   l=20  nf=2                 as=2.175   ad=4.35    ps=15.58  pd=31.16

* Tail source
* Every mirrored device is an m= copy of one unit, because the kit's width
* bins do not scale current with total width across a bin edge.
* No more units than its current needs, because the tail's mismatch is
* common to both sides and makes no offset, while its gate area loads pb.
* 14 units give 175 nA by ratio and 146 nA at tt, because the pb mirror
* runs about 15 % under ratio.
xtail   tailc  pb    vddt   vdda  sky130_fd_pr__pfet_01v8_lvt  w=2    l=4   nf=1  m=14  mult=14  as=0.58    ad=0.58    ps=4.58   pd=4.58
* Cascoded at the output cascodes' density (25 nA per 4 um), so tailc sits
* where srcp does.
* Without it the tail's own output resistance turns supply ripple into tail
* current, and the pair's mismatch turns that into a differential error.
xtailc  tail   pc    tailc  vdda  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1   nf=2  m=7   mult=7   as=1.16    ad=0.58    ps=9.16   pd=4.58

* Folding sinks
* Three units in series, 18 wide, so each side carries six units of
* current on 540 um2. Their mismatch reaches the input divided by the body
* gm. Series copies of the nb unit keep the ratio inside the unit's bin.
* The composite W/L of 5, with the CMFB part, keeps them saturated on
* 150 mV.
xsinkp1 foldp  nb    skp2   vssa  sky130_fd_pr__nfet_01v8      w=2.5  l=4   nf=1  m=18  mult=18  as=0.725   ad=0.725   ps=5.58   pd=5.58
xsinkp2 skp2   nb    skp1   vssa  sky130_fd_pr__nfet_01v8      w=2.5  l=4   nf=1  m=18  mult=18  as=0.725   ad=0.725   ps=5.58   pd=5.58
xsinkp3 skp1   nb    vssa   vssa  sky130_fd_pr__nfet_01v8      w=2.5  l=4   nf=1  m=18  mult=18  as=0.725   ad=0.725   ps=5.58   pd=5.58
xsinkn1 foldn  nb    skn2   vssa  sky130_fd_pr__nfet_01v8      w=2.5  l=4   nf=1  m=18  mult=18  as=0.725   ad=0.725   ps=5.58   pd=5.58
xsinkn2 skn2   nb    skn1   vssa  sky130_fd_pr__nfet_01v8      w=2.5  l=4   nf=1  m=18  mult=18  as=0.725   ad=0.725   ps=5.58   pd=5.58
xsinkn3 skn1   nb    vssa   vssa  sky130_fd_pr__nfet_01v8      w=2.5  l=4   nf=1  m=18  mult=18  as=0.725   ad=0.725   ps=5.58   pd=5.58
* CMFB part, two units a side
* Kept small, because the 20 fF sense capacitors divide against its gate.
* The fixed part is set against the tail and sources as measured, so cmc
* carries 20 to 26 nA over the corners.
xcmp    foldp  cmc   vssa   vssa  sky130_fd_pr__nfet_01v8      w=2.5  l=4   nf=1  m=2   mult=2   as=0.725   ad=0.725   ps=5.58   pd=5.58
xcmn    foldn  cmc   vssa   vssa  sky130_fd_pr__nfet_01v8      w=2.5  l=4   nf=1  m=2   mult=2   as=0.725   ad=0.725   ps=5.58   pd=5.58

* NMOS cascodes
* Wide and short, so VGS sits 160 mV below the nc bias diode's and the
* folding nodes settle near 0.16 V.
xcasnp  outp   nc    foldp  vssa  sky130_fd_pr__nfet_01v8_lvt  w=4    l=1   nf=1                 as=1.16    ad=1.16    ps=8.58   pd=8.58
xcasnn  outn   nc    foldn  vssa  sky130_fd_pr__nfet_01v8_lvt  w=4    l=1   nf=1                 as=1.16    ad=1.16    ps=8.58   pd=8.58

* PMOS cascodes
xcaspp  outp   pc    srcp   vdda  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1   nf=2                 as=1.16    ad=0.58    ps=9.16   pd=4.58
xcaspn  outn   pc    srcn   vdda  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1   nf=2                 as=1.16    ad=0.58    ps=9.16   pd=4.58

* Output sources, 25 nA each
* Four pb units in series, eight wide (256 um2 a side), because their
* current mismatch reaches the input through the body gm. Their current is
* held to about a third of the pair's for the same reason. Series copies
* keep the ratio to the pb diode inside the unit's bin.
xsrcp1  srcp   pb    sp3    vdda  sky130_fd_pr__pfet_01v8_lvt  w=2    l=4   nf=1  m=8   mult=8   as=0.58    ad=0.58    ps=4.58   pd=4.58
xsrcp2  sp3    pb    sp2    vdda  sky130_fd_pr__pfet_01v8_lvt  w=2    l=4   nf=1  m=8   mult=8   as=0.58    ad=0.58    ps=4.58   pd=4.58
xsrcp3  sp2    pb    sp1    vdda  sky130_fd_pr__pfet_01v8_lvt  w=2    l=4   nf=1  m=8   mult=8   as=0.58    ad=0.58    ps=4.58   pd=4.58
xsrcp4  sp1    pb    vdda   vdda  sky130_fd_pr__pfet_01v8_lvt  w=2    l=4   nf=1  m=8   mult=8   as=0.58    ad=0.58    ps=4.58   pd=4.58
xsrcn1  srcn   pb    sn3    vdda  sky130_fd_pr__pfet_01v8_lvt  w=2    l=4   nf=1  m=8   mult=8   as=0.58    ad=0.58    ps=4.58   pd=4.58
xsrcn2  sn3    pb    sn2    vdda  sky130_fd_pr__pfet_01v8_lvt  w=2    l=4   nf=1  m=8   mult=8   as=0.58    ad=0.58    ps=4.58   pd=4.58
xsrcn3  sn2    pb    sn1    vdda  sky130_fd_pr__pfet_01v8_lvt  w=2    l=4   nf=1  m=8   mult=8   as=0.58    ad=0.58    ps=4.58   pd=4.58
xsrcn4  sn1    pb    vdda   vdda  sky130_fd_pr__pfet_01v8_lvt  w=2    l=4   nf=1  m=8   mult=8   as=0.58    ad=0.58    ps=4.58   pd=4.58

.ends ota
