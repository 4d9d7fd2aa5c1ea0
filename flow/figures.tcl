# ============================================================================
# figures.tcl    Worst slack of the routed sinc3 at each corner
# ============================================================================

# ----------------------------------------------------------------------------
# Design and parasitics
# ----------------------------------------------------------------------------
# run.py starts this through the flow's make target (make run), so that the
# corners, their Liberty files and the result folder come from config.mk.
# Both corners read the flow's one extraction, which has nominal RC only.
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# ----------------------------------------------------------------------------
# Worst of setup and hold
# ----------------------------------------------------------------------------
set lines {}
foreach corner $::env(CORNERS) {
  set setup [worst_slack -corner $corner -max]
  set hold  [worst_slack -corner $corner -min]
  foreach slack [list $setup $hold] {
    if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
      error "no finite slack at corner $corner (setup $setup, hold $hold)"
    }
  }
  puts [format "corner %s: setup %.4f ns, hold %.4f ns" $corner $setup $hold]
  lappend lines [format "slack_%s_ns = %.4f" $corner [expr {min($setup, $hold)}]]
}

set file [open $::env(REPORTS_DIR)/figures.txt w]
puts $file [join $lines "\n"]
close $file
