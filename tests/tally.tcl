# closing line of make check: unit tests from pytest's junit report, and each signoff verdict
proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

lassign $argv junit pytest_rc
set signoff_rcs [lrange $argv 2 end]
if {[llength $signoff_rcs] == 0} {
    puts stderr "tally: no signoff exit code given"
    exit 2
}

set passed 0
set failed 0

set report [read_file $junit]
if {![regexp {<testsuite [^>]*tests="([0-9]+)"} $report -> tests]
        || ![regexp {<testsuite [^>]*failures="([0-9]+)"} $report -> failures]
        || ![regexp {<testsuite [^>]*errors="([0-9]+)"} $report -> errors]
        || ![regexp {<testsuite [^>]*skipped="([0-9]+)"} $report -> skipped]} {
    puts stderr "tally: no testsuite counts in $junit"
    exit 2
}
if {$tests == 0 || $skipped != 0} {
    puts stderr "tally: $tests unit tests ran, $skipped skipped"
    exit 2
}
incr passed [expr {$tests - $failures - $errors}]
incr failed [expr {$failures + $errors}]
if {[string trim [read_file $pytest_rc]] ne "0" && $failed == 0} {
    incr failed
}

# signoff exits 0 on PASS and OPEN, 1 on FAIL, 2 on ERROR
foreach signoff_rc $signoff_rcs {
    if {[string trim [read_file $signoff_rc]] eq "0"} {
        incr passed
    } else {
        incr failed
    }
}

puts "check: $passed passed, $failed failed"
exit [expr {$failed > 0}]
