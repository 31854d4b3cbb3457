# Sign-off timing of the routed decimator at one corner: 6_final.odb with one Liberty
# corner, the extracted parasitics and the SDC (5% derate), propagated clock.
# Prints 'worst_setup_ns X' and 'worst_hold_ns X' (setup with recovery, hold with removal).
foreach v {ODB SPEF LIB SDC} {
    if {![info exists ::env($v)] || ![file exists $::env($v)]} {
        puts stderr "signoff_timing: $v missing"; exit 1
    }
}
read_db $::env(ODB)
read_liberty $::env(LIB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)
sta::set_recovery_removal_checks_enabled 1
report_checks -path_delay max -digits 3 -fields {slew cap}
report_checks -path_delay min -digits 3
puts "worst_setup_ns [format %.3f [sta::worst_slack -max]]"
puts "worst_hold_ns [format %.3f [sta::worst_slack -min]]"
