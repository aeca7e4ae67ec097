# make test: the project's own tests, the pending list, then the whole sign-off run
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts tools.tcl]
cd $root
require_tools signoff ngspice iverilog vvp

set failed 0
set passed 0
foreach suite [lsort [glob tests/*.test]] {
    if {[catch {exec tclsh $suite >@ stdout 2>@ stderr}]} {
        incr failed
        puts "suite $suite failed"
    } else {
        incr passed
    }
}
puts "test suites: $passed passed, $failed failed"

puts "\nOpen items (signoff/pending):"
set handle [open signoff/pending]
puts [read $handle]
close $handle

set verdict [catch {exec signoff run signoff/haicur.toml >@ stdout 2>@ stderr}]
exit [expr {$failed > 0 || $verdict != 0}]
