* ============================================================================
* model_cells.spice    Capacitor units of int2 and adder, for the model tests
* ============================================================================
* Written for the tests: two Cs2 units and three Ci2 units on side a, and a
* summer of 1 : 5 : 3 units, so every ratio differs from the design's.

.subckt int2 y1p y1n vg_a vg_b out_a out_b
xcsa  top_a  bot_a  sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsa2 top_a  bot_a  sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsb  top_b  bot_b  sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcia0 vg_a   out_a  sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcia1 vg_a   out_a  sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcia2 vg_a   out_a  sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xtsa  top_a  ph1b  vcmi  vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
.ends int2

.subckt adder sum_p sum_n
xcup    sum_p  bu_p   sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc1p0   sum_p  b1_p   sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc1p1   sum_p  b1_p   sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc1p2   sum_p  b1_p   sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc1p3   sum_p  b1_p   sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc1p4   sum_p  b1_p   sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc2p0   sum_p  b2_p   sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc2p1   sum_p  b2_p   sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc2p2   sum_p  b2_p   sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
.ends adder
