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

# every configuration in signoff/, the drawn core's first because the converter's benches use its layout
set configurations [lsort [glob signoff/*.toml]]
set configurations [lsearch -all -inline -not -glob $configurations *.limits.toml]
set verdicts 0
foreach configuration $configurations {
    puts "\nsignoff run $configuration"
    if {[catch {exec signoff run $configuration >@ stdout 2>@ stderr}]} {
        incr verdicts
        puts "signoff run $configuration did not pass or stay open"
    }
}
exit [expr {$failed > 0 || $verdicts > 0}]
