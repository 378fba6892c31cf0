# Timing of the routed decode at one Liberty corner, with its extracted parasitics
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef

# worst paths
check_setup -verbose
report_checks -path_delay max -digits 4 -fields {slew cap}
report_checks -path_delay min -digits 4 -fields {slew cap}

# every endpoint
report_checks -path_delay max -format end -group_path_count 1000 -endpoint_path_count 1 -digits 4
report_checks -path_delay min -format end -group_path_count 1000 -endpoint_path_count 1 -digits 4
set ports {}
foreach port [all_outputs] { lappend ports [get_full_name $port] }
puts "output_ports [join [lsort -dictionary $ports] { }]"

# slew and load limits of the cells
report_check_types -max_slew -max_capacitance -violators
puts "electrical_violations [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]}]"
