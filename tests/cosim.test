package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

# the smoke deck needs the project root in place of $ROOT, and runs from the root for its includes
proc run_smoke_deck {} {
    global root
    set handle [open [file join $root benches switch_order.sp]]
    set deck [string map [list {$ROOT} $root] [read $handle]]
    close $handle
    set folder [file join $root build tests]
    file mkdir $folder
    set handle [open [file join $folder cosim_drivers.sp] w]
    puts $handle $deck
    close $handle
    set log [file join $folder cosim_drivers.log]
    set here [pwd]
    cd $root
    set status [catch {exec ngspice -b [file join $folder cosim_drivers.sp] > $log 2>@1}]
    cd $here
    if {$status} { error "ngspice failed on the smoke deck, see $log" }
    return [measure::figures $log]
}

set figures [run_smoke_deck]

# the comparator pattern 1 0 1 1 0 0 1 0 comes back as the code word
test cosim-code {} -body { expr {int([measure::figure $figures code])} } -result 178

# gate switch of the sampling memory opens before the next one closes
test cosim-gate-order {} -body { expr {[measure::figure $figures s3_after_s2_ns] > 0.2} } -result 1

# at the end of I2 S/H3 is already sampling, so S/H2 must open before OX joins S/H3 to BUS
test cosim-sum-order {} -body { expr {[measure::figure $figures ox_after_s2_ns] > 0.2} } -result 1

# in reset S/H3 samples its own bias with its outputs open
test cosim-reset-state {} -body {
    list [expr {[measure::figure $figures s3_reset_v] > 0.9}] [expr {[measure::figure $figures p3_reset_v] < 0.9}] \
        [expr {[measure::figure $figures ox_reset_v] < 0.9}]
} -result {1 1 1}

# steering closes before it opens
test cosim-steering-order {} -body { expr {[measure::figure $figures o1_after_p1_ns] > 0.2} } -result 1

# gate switches move within a nanosecond of the clock edge
test cosim-gate-delay {} -body { expr {[measure::figure $figures s1_open_ns] < 1.0} } -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
