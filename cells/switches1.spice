* ============================================================================
* switches1.spice    First-integrator switches and DAC bit decode
* ============================================================================
* Side a feeds vg_a, whose Ci1 drives the positive output. A 1 bit puts VREFP
* on side a and VREFN on side b during ph2d. The Cg top plates are tied to the
* Cs1 top plates in the parent, so they share the top-plate switches.

.subckt switches1 cs_top_a cs_bot_a cs_top_b cs_bot_b cg_bot_a cg_bot_b vg_a
+ vg_b vcmi vrefp vrefn vcm y2p y2n bit bitb ph1b ph1d ph1db ph2b ph2d ph2db
+ vdda vddd vssa vssd

* ----------------------------------------------------------------------------
* Top-plate switches
* ----------------------------------------------------------------------------
* PMOS only, because the top plates sit at VCMI (0.28 to 0.57 V over the
* corners, 0.57 V at ss_cold), where an NMOS gate has 0.33 V of drive at 0.9 V.
xtsa  cs_top_a ph1b  vcmi   vdda sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 as=0.29  ad=0.29  ps=2.58  pd=2.58
xtsb  cs_top_b ph1b  vcmi   vdda sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 as=0.29  ad=0.29  ps=2.58  pd=2.58
xtia  cs_top_a ph2b  vg_a   vdda sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 as=0.29  ad=0.29  ps=2.58  pd=2.58
xtib  cs_top_b ph2b  vg_b   vdda sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 as=0.29  ad=0.29  ps=2.58  pd=2.58

* ----------------------------------------------------------------------------
* DAC switches on the Cs1 bottom plates
* ----------------------------------------------------------------------------
xrpa  cs_bot_a pbit_a vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 as=0.58  ad=0.58  ps=4.58  pd=4.58
xrna  cs_bot_a nbit_a vrefn vssa sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58
xrpb  cs_bot_b pbit_b vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 as=0.58  ad=0.58  ps=4.58  pd=4.58
xrnb  cs_bot_b nbit_b vrefn vssa sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58

* ----------------------------------------------------------------------------
* Cg bottom plates, y2 in ph1d and VCM in ph2d
* ----------------------------------------------------------------------------
* Side a samples y2n, so the transfer subtracts g y2 from y1.
xgsna cg_bot_a ph1d  y2n    vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42  pd=1.42
xgspa cg_bot_a ph1db y2n    vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42  pd=1.42
xgrna cg_bot_a ph2d  vcm    vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42  pd=1.42
xgrpa cg_bot_a ph2db vcm    vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42  pd=1.42
xgsnb cg_bot_b ph1d  y2p    vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42  pd=1.42
xgspb cg_bot_b ph1db y2p    vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42  pd=1.42
xgrnb cg_bot_b ph2d  vcm    vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42  pd=1.42
xgrpb cg_bot_b ph2db vcm    vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42  pd=1.42

* ----------------------------------------------------------------------------
* Bit decode
* ----------------------------------------------------------------------------
* pbit_a = nand(ph2d, bit) and nbit_a = nor(ph2db, bit), so side a takes
* VREFP for a 1. Side b uses bitb in both gates.
xdpa1 pbit_a ph2d  vddd   vddd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42  pd=1.42
xdpa2 pbit_a bit   vddd   vddd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42  pd=1.42
xdna1 pbit_a ph2d  dna    vssd sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42  pd=1.42
xdna2 dna    bit   vssd   vssd sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42  pd=1.42

xdpb1 pbit_b ph2d  vddd   vddd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42  pd=1.42
xdpb2 pbit_b bitb  vddd   vddd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42  pd=1.42
xdnb1 pbit_b ph2d  dnb    vssd sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42  pd=1.42
xdnb2 dnb    bitb  vssd   vssd sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42  pd=1.42

xepa1 epa    ph2db vddd   vddd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42  pd=1.42
xepa2 nbit_a bit   epa    vddd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42  pd=1.42
xena1 nbit_a ph2db vssd   vssd sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42  pd=1.42
xena2 nbit_a bit   vssd   vssd sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42  pd=1.42

xepb1 epb    ph2db vddd   vddd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42  pd=1.42
xepb2 nbit_b bitb  epb    vddd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42  pd=1.42
xenb1 nbit_b ph2db vssd   vssd sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42  pd=1.42
xenb2 nbit_b bitb  vssd   vssd sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42  pd=1.42

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
cwva    vg_a      vssa      4f
cwvb    vg_b      vssa      4f
cwrp    vrefp     vssa      10f
cwrn    vrefn     vssa      10f

.ends switches1
