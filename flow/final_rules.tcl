# ==============================================================================
# final_rules.tcl  DRC and antenna reports of the final design
# ==============================================================================
# This runs ahead of the final step's parasitic extraction, because
# check_drc after extract_parasitics in the same session reported 12,373
# shorts, spacing and minimum-area faults that a fresh session on the same
# database did not.
set reports $::env(REPORTS_DIR)

# Design rules
drt::check_drc -output_file $reports/6_final_drc.rpt

# Antennas
set antenna_nets [check_antennas -report_file $reports/6_final_antenna_nets.rpt]
set handle [open $reports/6_final_antennas.rpt w]
puts $handle "antenna_violations $antenna_nets"
close $handle
