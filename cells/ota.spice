* ============================================================================
* ota.spice    Bulk-driven PMOS folded-cascode OTA
* ============================================================================
.subckt ota inp inn outp outn cmc pb pc nb nc vddt vdda vssa

* Input pair
* Each device sits in its own n-well, which is the input, with its gate tied
* low. The two fingers share one inner source to keep the source-well
* junction small, because a negative kick on the well forward-biases it.
* W/L = 0.4 gives 60 % more body gm than W/L = 0.1 at the same current and
* puts VSG near 0.48 V at tt.
xinp    foldn  vssa  tail   inp   sky130_fd_pr__pfet_01v8_lvt  w=4    l=10  nf=2       as=0.58   ad=1.16   ps=4.58   pd=9.16
xinn    foldp  vssa  tail   inn   sky130_fd_pr__pfet_01v8_lvt  w=4    l=10  nf=2       as=0.58   ad=1.16   ps=4.58   pd=9.16

* Tail source, 100 nA
* Every mirrored device is an m= copy of one unit, because the kit's width
* bins do not scale current with total width across a bin edge.
xtail   tailc  pb    vddt   vdda  sky130_fd_pr__pfet_01v8_lvt  w=2    l=4   nf=1  m=8  mult=8  as=0.58   ad=0.58   ps=4.58   pd=4.58
* Cascoded at the output cascodes' density, so tailc sits where srcp does.
* Without it the tail's own output resistance turns supply ripple into tail
* current, and the pair's mismatch turns that into a differential error.
xtailc  tail   pc    tailc  vdda  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1   nf=2  m=2  mult=2  as=1.16   ad=0.58   ps=9.16   pd=4.58

* Folding sinks, 100 nA each
* W*L = 80 um2 because their flicker noise and mismatch reach the input
* divided by the body gm. W/L = 5 keeps them saturated on 150 mV.
* Two of the eight units are steered by cmc.
xsinkp  foldp  nb    vssa   vssa  sky130_fd_pr__nfet_01v8      w=2.5  l=4   nf=1  m=6  mult=6  as=0.725  ad=0.725  ps=5.58   pd=5.58
xsinkn  foldn  nb    vssa   vssa  sky130_fd_pr__nfet_01v8      w=2.5  l=4   nf=1  m=6  mult=6  as=0.725  ad=0.725  ps=5.58   pd=5.58
xcmp    foldp  cmc   vssa   vssa  sky130_fd_pr__nfet_01v8      w=2.5  l=4   nf=1  m=2  mult=2  as=0.725  ad=0.725  ps=5.58   pd=5.58
xcmn    foldn  cmc   vssa   vssa  sky130_fd_pr__nfet_01v8      w=2.5  l=4   nf=1  m=2  mult=2  as=0.725  ad=0.725  ps=5.58   pd=5.58

* NMOS cascodes
* Wide and short, so VGS sits 160 mV below the nc bias diode's and the
* folding nodes settle near 0.16 V.
xcasnp  outp   nc    foldp  vssa  sky130_fd_pr__nfet_01v8_lvt  w=8    l=1   nf=2       as=2.32   ad=1.16   ps=17.16  pd=8.58
xcasnn  outn   nc    foldn  vssa  sky130_fd_pr__nfet_01v8_lvt  w=8    l=1   nf=2       as=2.32   ad=1.16   ps=17.16  pd=8.58

* PMOS cascodes
xcaspp  outp   pc    srcp   vdda  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1   nf=2       as=1.16   ad=0.58   ps=9.16   pd=4.58
xcaspn  outn   pc    srcn   vdda  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1   nf=2       as=1.16   ad=0.58   ps=9.16   pd=4.58

* Output sources, 50 nA each
* W/L = 2 keeps them in weak inversion, where 120 mV saturates them.
xsrcp   srcp   pb    vdda   vdda  sky130_fd_pr__pfet_01v8_lvt  w=2    l=4   nf=1  m=4  mult=4  as=0.58   ad=0.58   ps=4.58   pd=4.58
xsrcn   srcn   pb    vdda   vdda  sky130_fd_pr__pfet_01v8_lvt  w=2    l=4   nf=1  m=4  mult=4  as=0.58   ad=0.58   ps=4.58   pd=4.58

* Estimated wire loads
* The input entries also cover each well's junction to the substrate.
cwinp   inp    vssa  15f
cwinn   inn    vssa  15f
cwtail  tail   vssa  3f
cwtailc tailc  vssa  2f
cwfp    foldp  vssa  3f
cwfn    foldn  vssa  3f
cwoutp  outp   vssa  5f
cwoutn  outn   vssa  5f
cwcmc   cmc    vssa  3f
.ends ota
