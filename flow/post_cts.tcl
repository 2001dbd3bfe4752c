# ----------------------------------------------------------------------------
# post_cts.tcl : port budgets and timing repair on the built tree
# ----------------------------------------------------------------------------

# The SDC is read again so that its port delays count from the mean clock
# arrival of the built tree. SDC_FILE is no longer set at this stage.
set ::clock_tree_built 1
source [file join [file dirname [info script]] aticyc_seq.sdc]

repair_timing_helper
detailed_placement
check_placement -verbose
