# ----------------------------------------------------------------------------
# slack.tcl                    routed controller timed at one corner
# ----------------------------------------------------------------------------
# Each corner is timed in a session of its own, with only its Liberty read.
set results $::env(RESULTS)

foreach library $::env(CORNER_LIBS) {
    read_liberty $library
}
read_db   $results/6_final.odb
read_sdc  $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

check_setup -verbose
report_checks -path_delay max -digits 3 -format full_clock
report_checks -path_delay min -digits 3 -format full_clock
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
