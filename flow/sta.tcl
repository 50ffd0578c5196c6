# one corner a session, as sign-off loads them
read_db $::env(STORB_ODB)
read_liberty $::env(STORB_LIB)
read_spef $::env(STORB_SPEF)
read_sdc $::env(STORB_SDC)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

check_setup -verbose
report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 3
report_check_types -max_delay -min_delay -recovery -removal -min_pulse_width -max_slew -max_capacitance -violators

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
