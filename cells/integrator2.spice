* ============================================================================
* integrator2.spice    Second integrator, instances only
* ============================================================================

.subckt integrator2 y1p y1n vcm vcmi y2p y2n pb pc nb nc ph1 ph1b ph1d ph1db
+ ph2 ph2b ph2d ph2db chop chopb vddt vdda vssa

xchi   vg_b vg_a ota_inp ota_inn chop chopb vdda vssa chopper
xota   ota_inp ota_inn ota_outp ota_outn cmc pb pc nb nc vddt vdda vssa ota
xcho   y2p y2n ota_outp ota_outn chop chopb vdda vssa chopper
xcmfb  y2p y2n cmc vcm nb ph1 ph1b ph2 ph2b vdda vssa cmfb
xcaps  y1p y1n vg_a vg_b y2p y2n vcm vcmi ph1b ph1d ph1db ph2b ph2d ph2db
+      vdda vssa int2

.ends integrator2
