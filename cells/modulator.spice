* ============================================================================
* modulator.spice    Ponsig modulator top level, instances only
* ============================================================================

.include integrator1.spice
.include integrator2.spice

.subckt modulator inp inn vrefp vrefn vcm ibias clk dout vdda vddd vssa vssd

xbias  ibias pb pc nb nc vcmi vdda vssa bias
xclk   clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db latch chop chopb vddd vssd
+      clkgen

xint1  inp inn vrefp vrefn vcm vcmi y1p y1n y2p y2n dout doutb pb pc nb nc
+      ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db chop chopb vdda vdda vddd vssa
+      vssd integrator1
xint2  y1p y1n vcm vcmi y2p y2n pb pc nb nc ph1 ph1b ph1d ph1db ph2 ph2b
+      ph2d ph2db chop chopb vdda vdda vssa integrator2

xsum   inp inn y1p y1n y2p y2n vcm sum_p sum_n ph1d ph1db ph2 ph2b ph2d ph2db
+      vdda vssa adder
xcmp   sum_p sum_n latch ph2 ph2d dout doutb vddd vssd comparator

.ends modulator
