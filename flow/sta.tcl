# Times the routed tcam_seq at one corner (openroad, one corner a session, as signoff does):
# ONALT_ODB (6_final.odb), ONALT_SPEF (its extraction by the flow), ONALT_LIB (the corner's
# Liberty), ONALT_CORNER (its name), ONALT_SDC (the flow's SDC, read with the tree built).
# Prints one line that benches/sequencer_flow.py reads:
#   onalt_sta corner=NAME setup_slack_ns=X hold_slack_ns=Y
# then the worst setup and hold paths.
read_db $::env(ONALT_ODB)
read_liberty $::env(ONALT_LIB)
read_spef $::env(ONALT_SPEF)
set ::clock_tree_built 1
read_sdc $::env(ONALT_SDC)
set_propagated_clock [all_clocks]
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
puts [format "onalt_sta corner=%s setup_slack_ns=%.4f hold_slack_ns=%.4f" $::env(ONALT_CORNER) \
    [expr {$setup * 1e9}] [expr {$hold * 1e9}]]
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -violators
