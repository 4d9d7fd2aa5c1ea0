* ============================================================================
* caparray1.spice    First-integrator unit-capacitor array
* ============================================================================
* Top plates (c0) face the virtual ground, bottom plates (c1) the switches and
* the outputs, because the bottom plate carries the larger parasitic.
* The drawn array also holds a ring of dummy units with both plates on vssa,
* which LVS drops as shorted devices.

.subckt caparray1 cs_top_a cs_bot_a cs_top_b cs_bot_b ci_top_a ci_bot_a
+ ci_top_b ci_bot_b cg_top_a cg_bot_a cg_top_b cg_bot_b vssa

* Cs1, 4 units of 248.6 fF per side
xcsa0    cs_top_a  cs_bot_a  sky130_fd_pr__cap_mim_m3_1 w=11    l=11
xcsa1    cs_top_a  cs_bot_a  sky130_fd_pr__cap_mim_m3_1 w=11    l=11
xcsa2    cs_top_a  cs_bot_a  sky130_fd_pr__cap_mim_m3_1 w=11    l=11
xcsa3    cs_top_a  cs_bot_a  sky130_fd_pr__cap_mim_m3_1 w=11    l=11
xcsb0    cs_top_b  cs_bot_b  sky130_fd_pr__cap_mim_m3_1 w=11    l=11
xcsb1    cs_top_b  cs_bot_b  sky130_fd_pr__cap_mim_m3_1 w=11    l=11
xcsb2    cs_top_b  cs_bot_b  sky130_fd_pr__cap_mim_m3_1 w=11    l=11
xcsb3    cs_top_b  cs_bot_b  sky130_fd_pr__cap_mim_m3_1 w=11    l=11

* Ci1, 16 units per side (a1 = Cs1/Ci1 = 1/4)
xcia00   ci_top_a  ci_bot_a  sky130_fd_pr__cap_mim_m3_1 w=11    l=11
xcia01   ci_top_a  ci_bot_a  sky130_fd_pr__cap_mim_m3_1 w=11    l=11
xcia02   ci_top_a  ci_bot_a  sky130_fd_pr__cap_mim_m3_1 w=11    l=11
xcia03   ci_top_a  ci_bot_a  sky130_fd_pr__cap_mim_m3_1 w=11    l=11
xcia04   ci_top_a  ci_bot_a  sky130_fd_pr__cap_mim_m3_1 w=11    l=11
xcia05   ci_top_a  ci_bot_a  sky130_fd_pr__cap_mim_m3_1 w=11    l=11
xcia06   ci_top_a  ci_bot_a  sky130_fd_pr__cap_mim_m3_1 w=11    l=11
xcia07   ci_top_a  ci_bot_a  sky130_fd_pr__cap_mim_m3_1 w=11    l=11
xcia08   ci_top_a  ci_bot_a  sky130_fd_pr__cap_mim_m3_1 w=11    l=11
xcia09   ci_top_a  ci_bot_a  sky130_fd_pr__cap_mim_m3_1 w=11    l=11
xcia10   ci_top_a  ci_bot_a  sky130_fd_pr__cap_mim_m3_1 w=11    l=11
xcia11   ci_top_a  ci_bot_a  sky130_fd_pr__cap_mim_m3_1 w=11    l=11
xcia12   ci_top_a  ci_bot_a  sky130_fd_pr__cap_mim_m3_1 w=11    l=11
xcia13   ci_top_a  ci_bot_a  sky130_fd_pr__cap_mim_m3_1 w=11    l=11
xcia14   ci_top_a  ci_bot_a  sky130_fd_pr__cap_mim_m3_1 w=11    l=11
xcia15   ci_top_a  ci_bot_a  sky130_fd_pr__cap_mim_m3_1 w=11    l=11
xcib00   ci_top_b  ci_bot_b  sky130_fd_pr__cap_mim_m3_1 w=11    l=11
xcib01   ci_top_b  ci_bot_b  sky130_fd_pr__cap_mim_m3_1 w=11    l=11
xcib02   ci_top_b  ci_bot_b  sky130_fd_pr__cap_mim_m3_1 w=11    l=11
xcib03   ci_top_b  ci_bot_b  sky130_fd_pr__cap_mim_m3_1 w=11    l=11
xcib04   ci_top_b  ci_bot_b  sky130_fd_pr__cap_mim_m3_1 w=11    l=11
xcib05   ci_top_b  ci_bot_b  sky130_fd_pr__cap_mim_m3_1 w=11    l=11
xcib06   ci_top_b  ci_bot_b  sky130_fd_pr__cap_mim_m3_1 w=11    l=11
xcib07   ci_top_b  ci_bot_b  sky130_fd_pr__cap_mim_m3_1 w=11    l=11
xcib08   ci_top_b  ci_bot_b  sky130_fd_pr__cap_mim_m3_1 w=11    l=11
xcib09   ci_top_b  ci_bot_b  sky130_fd_pr__cap_mim_m3_1 w=11    l=11
xcib10   ci_top_b  ci_bot_b  sky130_fd_pr__cap_mim_m3_1 w=11    l=11
xcib11   ci_top_b  ci_bot_b  sky130_fd_pr__cap_mim_m3_1 w=11    l=11
xcib12   ci_top_b  ci_bot_b  sky130_fd_pr__cap_mim_m3_1 w=11    l=11
xcib13   ci_top_b  ci_bot_b  sky130_fd_pr__cap_mim_m3_1 w=11    l=11
xcib14   ci_top_b  ci_bot_b  sky130_fd_pr__cap_mim_m3_1 w=11    l=11
xcib15   ci_top_b  ci_bot_b  sky130_fd_pr__cap_mim_m3_1 w=11    l=11

* Cg, resonator feedback
* 3.42 um square gives 25.5 fF, so g = Cg/Ci1 = 0.0064 against the 3978 fF Ci1.
xcga     cg_top_a  cg_bot_a  sky130_fd_pr__cap_mim_m3_1 w=3.42  l=3.42
xcgb     cg_top_b  cg_bot_b  sky130_fd_pr__cap_mim_m3_1 w=3.42  l=3.42

.ends caparray1
