# ============================================================================
# post_cts.tcl    Constraints on the built tree, then timing repair
# ============================================================================

# The SDC makes the sdo flop's inverted clock only once the tree is built,
# so it is read again here, ahead of the repair that the stock CTS step
# would have done.
set ::clock_tree_built 1
source $::env(PHASE_CTRL_SDC)

# A port load set after the parasitics is timed wrongly until they are
# estimated again.
estimate_parasitics -placement

# repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
