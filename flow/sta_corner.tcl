# Worst setup and hold slack of the routed col_logic at one corner
# env: ODB LIB SDC SPEF CORNER
foreach name {ODB LIB SDC SPEF CORNER} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { puts stderr "sta_corner: $name is not set"; exit 1 }
}
foreach name {ODB LIB SDC SPEF} {
    if {![file readable $::env($name)]} { puts stderr "sta_corner: no file $::env($name)"; exit 1 }
}
read_db $::env(ODB)
read_liberty $::env(LIB)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]
set_cmd_units -time ns

# what the figures come from
puts "corner: $::env(CORNER)"
puts "liberty: [file tail $::env(LIB)]"
puts "units: ns"
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 1 -format end
report_checks -path_delay min -group_path_count 1 -format end
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
