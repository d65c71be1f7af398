# ============================================================================
# report.tcl   Timing, checks, area and power of the routed logic
# ============================================================================

set results  $::env(RESULTS_DIR)
set platform $::env(PLATFORM_DIR)/lib

proc section {name} {
    puts "\n==== $name"
}

# ----------------------------------------------------------------------------
# Design and corners
# ----------------------------------------------------------------------------

# The typical corner serves the power figure alone.
define_corners slow fast typical
read_liberty -corner slow    $platform/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast    $platform/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typical $platform/sg13g2_stdcell_typ_1p20V_25C.lib

read_db   $results/6_final.odb
read_sdc  $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

foreach corner {slow fast} {
    section "setup $corner"
    report_checks -path_delay max -scenes $corner -group_path_count 1 -digits 3

    section "hold $corner"
    report_checks -path_delay min -scenes $corner -group_path_count 1 -digits 3
}

# ----------------------------------------------------------------------------
# Design rules
# ----------------------------------------------------------------------------

# OpenSTA's violation counters crash once paths have been reported, so the
# violators are listed and counted instead.
section "electrical"
report_check_types -max_slew -max_capacitance -max_fanout -digits 3

section "electrical violators"
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 3

section "antenna"
check_antennas -report_file $::env(REPORTS_DIR)/final_antennas.log

section "routing"
drt::check_drc -output_file $::env(REPORTS_DIR)/final_drc.rpt
puts "drc report $::env(REPORTS_DIR)/final_drc.rpt"

# ----------------------------------------------------------------------------
# Area and power
# ----------------------------------------------------------------------------

section "cells"
report_cell_usage

section "area"
report_design_area

# Data inputs make 0.1 transitions a period of their clock, and the logic
# propagates that activity. The clocks run at their constrained rates.
section "power typical"
set_power_activity -input -activity 0.1
report_power -scene typical -digits 6

# Constraint coverage
section "constraints"
check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops
