wrdata_tran reader test record
* ============================================================================
* wrdata_tran.sp    Clean DOUT and pin record for reader tests
* ============================================================================

* DOUT reads high, high, low, low from the sample at 62.5 us, inputs at +half scale
vdout dout 0 pulse(0 1 32.25u 100n 100n 124.9u 250u)
vinp  inp  0 0.625
vinn  inn  0 0.375
vrefp vrefp 0 0.75
vrefn vrefn 0 0.25
rdout dout 0 1meg

* CLK falls 0.25 us before each DOUT change, and ph2d rises 0.75 us after it
vclk  clk  0 pulse(1 0 32u 20n 20n 31.23u 62.5u)
vph2d ph2d 0 pulse(0 1 33u 20n 20n 30u 62.5u)

* chop toggles 0.23 us after each rising CLK edge from the second on
vchop chop 0 pulse(0 1 63.5u 20n 20n 62.46u 125u)
.control
set wr_singlescale
set wr_vecnames
tran 2u 1.0625m
wrdata wrdata_tran.txt v(dout) v(inp) v(inn) v(vrefp) v(vrefn) v(clk) v(ph2d) v(chop)
.endc
.end
