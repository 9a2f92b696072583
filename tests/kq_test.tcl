# Test counters shared by the test suites

set passed 0
set failed 0

# Record one check
proc record {ok message} {
    global passed failed
    if {$ok} {
        incr passed
        puts "ok   $message"
    } else {
        incr failed
        puts "FAIL $message"
    }
}

# Print the closing line and exit
proc finish {} {
    global passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
