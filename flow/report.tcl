set results $::env(RESULTS_DIR)

puts "liberty $::env(LIBERTY)"
read_liberty $::env(LIBERTY)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# timing
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -group_path_count 3 -fields {slew cap fanout}

# power from the conversion's activity
if { $::env(ACTIVITY_VCD) != "" } {
    read_vcd -scope activity_tb/dut $::env(ACTIVITY_VCD)
    report_activity_annotation
    report_power -digits 6
}
