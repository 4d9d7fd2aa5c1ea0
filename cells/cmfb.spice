* ============================================================================
* cmfb.spice    Switched-capacitor common-mode feedback
* ============================================================================
.subckt cmfb outp outn cmc vcm nb ph1 ph1b ph2 ph2b vdda vssa

* Sense capacitors, 20 fF
xcsp  outp  cmc   sky130_fd_pr__cap_mim_m3_1  w=3  l=3
xcsn  outn  cmc   sky130_fd_pr__cap_mim_m3_1  w=3  l=3

* Refresh capacitors, 20 fF
* Charged to vcm - nb in ph2 and placed across the sense capacitors in ph1.
* Refreshing in ph2 leaves only the sense capacitors on the outputs while
* the integrators settle. Equal to the sense capacitors, so half of any
* common-mode error is removed each clock.
xcrp  topp  botp  sky130_fd_pr__cap_mim_m3_1  w=3  l=3
xcrn  topn  botn  sky130_fd_pr__cap_mim_m3_1  w=3  l=3

* Switches
* Every node here sits near mid-rail (0.35 to 0.65 V), so each switch is an
* lvt transmission gate. At ss_cold both halves conduct only in weak
* inversion (1.6 MOhm at 0.5 V), which still settles 20 fF within 0.1 us.
* Minimum size keeps the charge injected into cmc small.
xsvp_n  topp  ph2   vcm   vssa  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  nf=1  as=0.1218  ad=0.1218  ps=1.42  pd=1.42
xsvp_p  topp  ph2b  vcm   vdda  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  nf=1  as=0.1218  ad=0.1218  ps=1.42  pd=1.42
xsvn_n  topn  ph2   vcm   vssa  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  nf=1  as=0.1218  ad=0.1218  ps=1.42  pd=1.42
xsvn_p  topn  ph2b  vcm   vdda  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  nf=1  as=0.1218  ad=0.1218  ps=1.42  pd=1.42
xsbp_n  botp  ph2   nb    vssa  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  nf=1  as=0.1218  ad=0.1218  ps=1.42  pd=1.42
xsbp_p  botp  ph2b  nb    vdda  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  nf=1  as=0.1218  ad=0.1218  ps=1.42  pd=1.42
xsbn_n  botn  ph2   nb    vssa  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  nf=1  as=0.1218  ad=0.1218  ps=1.42  pd=1.42
xsbn_p  botn  ph2b  nb    vdda  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  nf=1  as=0.1218  ad=0.1218  ps=1.42  pd=1.42
xsop_n  topp  ph1   outp  vssa  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  nf=1  as=0.1218  ad=0.1218  ps=1.42  pd=1.42
xsop_p  topp  ph1b  outp  vdda  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  nf=1  as=0.1218  ad=0.1218  ps=1.42  pd=1.42
xson_n  topn  ph1   outn  vssa  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  nf=1  as=0.1218  ad=0.1218  ps=1.42  pd=1.42
xson_p  topn  ph1b  outn  vdda  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  nf=1  as=0.1218  ad=0.1218  ps=1.42  pd=1.42
xscp_n  botp  ph1   cmc   vssa  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  nf=1  as=0.1218  ad=0.1218  ps=1.42  pd=1.42
xscp_p  botp  ph1b  cmc   vdda  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  nf=1  as=0.1218  ad=0.1218  ps=1.42  pd=1.42
xscn_n  botn  ph1   cmc   vssa  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  nf=1  as=0.1218  ad=0.1218  ps=1.42  pd=1.42
xscn_p  botn  ph1b  cmc   vdda  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  nf=1  as=0.1218  ad=0.1218  ps=1.42  pd=1.42
.ends cmfb
