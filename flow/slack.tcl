# ----------------------------------------------------------------------------
# flow/slack.tcl
# Worst slack of each path group at one corner
# ----------------------------------------------------------------------------

# ---------------------------------------------------------------- design

read_liberty $::env(SORTAIL_LIB)
read_db      $::env(SORTAIL_RESULTS)/6_final.odb
read_spef    $::env(SORTAIL_RESULTS)/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(SORTAIL_SDC)

# ---------------------------------------------------------------- slacks

# A group that the timer does not know would return every path, so it is
# written as none.
set report [open $::env(SORTAIL_REPORT) w]
puts $report "corner $::env(SORTAIL_CORNER)"
foreach side {max min} {
    foreach group $::env(SORTAIL_GROUPS) {
        set paths {}
        if {$group in [sta::path_group_names]} {
            set paths [find_timing_paths -path_delay $side -path_group $group -group_path_count 1]
        }
        if {[llength $paths] == 0} {
            puts $report "slack $side $group none"
        } else {
            set slack [[lindex $paths 0] slack]
            puts $report [format "slack %s %s %.4f" $side $group [expr {$slack * 1e9}]]
        }
    }
}
close $report

# ---------------------------------------------------------------- paths

report_checks -path_delay min_max -group_path_count 1 -format full_clock_expanded \
    -fields {slew cap fanout} > $::env(SORTAIL_REPORT).paths
