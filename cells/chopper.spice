* ============================================================================
* chopper.spice    Differential chopper of four transmission gates
* ============================================================================
* chop and chopb come from the clock generator with a gap in which both are
* low. Each gate set takes its PMOS drive from its own local inverter, so both
* sets are off during the gap, which gives break-before-make.

.subckt chopper ap an bp bn chop chopb vdda vssa

* ----------------------------------------------------------------------------
* Local gate drive
* ----------------------------------------------------------------------------
xsip   straightb  chop   vdda  vdda  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  as=0.1218  ad=0.1218  ps=1.42  pd=1.42
xsin   straightb  chop   vssa  vssa  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  as=0.1218  ad=0.1218  ps=1.42  pd=1.42
xcip   crossb     chopb  vdda  vdda  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  as=0.1218  ad=0.1218  ps=1.42  pd=1.42
xcin   crossb     chopb  vssa  vssa  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  as=0.1218  ad=0.1218  ps=1.42  pd=1.42

* ----------------------------------------------------------------------------
* Straight set, a to b while chop is high
* ----------------------------------------------------------------------------
* Minimum lvt devices. Both sides sit near mid-rail (VCMI at the OTA inputs,
* VCM at its outputs), where each half conducts in weak inversion at ss_cold.
* That still puts the pole with the well capacitance far above the loop
* bandwidth, and a small gate keeps the injected charge small.
xspn   ap  chop       bp  vssa  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  as=0.1218  ad=0.1218  ps=1.42  pd=1.42
xspp   ap  straightb  bp  vdda  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  as=0.1218  ad=0.1218  ps=1.42  pd=1.42
xsnn   an  chop       bn  vssa  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  as=0.1218  ad=0.1218  ps=1.42  pd=1.42
xsnp   an  straightb  bn  vdda  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  as=0.1218  ad=0.1218  ps=1.42  pd=1.42

* ----------------------------------------------------------------------------
* Crossed set, a to the other b while chopb is high
* ----------------------------------------------------------------------------
xcpn   ap  chopb      bn  vssa  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  as=0.1218  ad=0.1218  ps=1.42  pd=1.42
xcpp   ap  crossb     bn  vdda  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  as=0.1218  ad=0.1218  ps=1.42  pd=1.42
xcnn   an  chopb      bp  vssa  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  as=0.1218  ad=0.1218  ps=1.42  pd=1.42
xcnp   an  crossb     bp  vdda  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  as=0.1218  ad=0.1218  ps=1.42  pd=1.42

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
cwap   ap         vssa  2f
cwan   an         vssa  2f
cwbp   bp         vssa  2f
cwbn   bn         vssa  2f
cwsb   straightb  vssa  1f
cwcb   crossb     vssa  1f

.ends chopper
