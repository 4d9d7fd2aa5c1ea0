* ============================================================================
* integrator1.spice    First integrator, instances only
* ============================================================================
* vddt feeds the OTA tail alone. The modulator ties it to VDDA, and the
* junction testbench reads the tail current through it.

.subckt integrator1 inp inn vrefp vrefn vcm vcmi y1p y1n y2p y2n bit bitb pb pc
+ nb nc ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db chop chopb vddt vdda vddd vssa
+ vssd

* The choppers swap the OTA's inputs and outputs together, so the feedback
* sign holds in both states. Every capacitor stays outside them.
xchi   vg_b vg_a ota_inp ota_inn chop chopb vdda vssa chopper
xota   ota_inp ota_inn ota_outp ota_outn cmc pb pc nb nc vddt vdda vssa ota
xcho   y1p y1n ota_outp ota_outn chop chopb vdda vssa chopper
xcmfb  y1p y1n cmc vcm nb ph1 ph1b ph2 ph2b vdda vssa cmfb

xcap   cs_top_a cs_bot_a cs_top_b cs_bot_b vg_a y1p vg_b y1n
+      cs_top_a cg_bot_a cs_top_b cg_bot_b vssa caparray1

xsw    cs_top_a cs_bot_a cs_top_b cs_bot_b cg_bot_a cg_bot_b vg_a vg_b vcmi
+      vrefp vrefn vcm y2p y2n bit bitb ph1b ph1d ph1db ph2b ph2d ph2db
+      vdda vddd vssa vssd switches1

xbsa   inp cs_bot_a ph1d ph1db vdda vssa bootswitch
xbsb   inn cs_bot_b ph1d ph1db vdda vssa bootswitch

.ends integrator1
