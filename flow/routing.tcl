read_db $::env(RESULTS_DIR)/6_final.odb

drt::check_drc -output_file $::env(DRC_REPORT)
set antennas [check_antennas -verbose]

# a signal net with two or more terminals and no wire is unrouted
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
    set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$terminals > 1 && [$net getWire] eq "NULL"} {
        puts "unrouted: [$net getName]"
        incr unrouted
    }
}

puts "antenna_violations = $antennas"
puts "unrouted_nets = $unrouted"
