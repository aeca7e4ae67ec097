package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches logic.tcl]
set cases [file join $root tests cases]
set work [file join $root build logic_test]
file delete -force $work
file mkdir $work

proc log_text {case} {
    global cases
    set handle [open [file join $cases $case]]
    set text [read $handle]
    close $handle
    return $text
}

proc sequence {case} { logic::summary [log_text $case] {checks failures} }
proc reset {case} { logic::summary [log_text $case] {checks failures reset_unknowns reset_points} }

# summaries as the two benches print them
test summary-sequence {} -body { sequence logic_seq_good.log } -result {checks 11077 failures 0}
test summary-reset {} -body { reset logic_reset_good.log } -result {checks 602 failures 0 reset_unknowns 0 reset_points 201}
test figures-good {} -body {
    logic::figures [sequence logic_seq_good.log] [reset logic_reset_good.log]
} -result {failures 0 checks 11679 reset_unknowns 0 reset_points 201}

# failures of both benches add up, and the unknowns come from the reset test alone
test figures-failures {} -body {
    logic::figures [sequence logic_seq_failures.log] [reset logic_reset_unknowns.log]
} -result {failures 5 checks 11665 reset_unknowns 16 reset_points 201}
test failed-lines {} -body { llength [logic::failed_lines [log_text logic_seq_failures.log]] } -result 3

# logs that must stop the bench
test summary-missing {} -body { sequence logic_seq_no_summary.log } -returnCodes error -result {no summary line checks = N}
test summary-garbled {} -body { sequence logic_seq_garbled.log } -returnCodes error -result {summary line failures = 1x is not a count}
test summary-twice {} -body { sequence logic_seq_twice.log } -returnCodes error -result {summary line checks is printed twice}
test summary-more-failures {} -body { sequence logic_seq_more_failures.log } -returnCodes error -result {40 failures in 12 checks}
test summary-reset-missing {} -body { reset logic_seq_good.log } -returnCodes error -result {no summary line reset_unknowns = N}
test figures-zero-checks {} -body {
    logic::figures [sequence logic_seq_zero_checks.log] [reset logic_reset_good.log]
} -returnCodes error -result {the sequencer bench made no checks}
test figures-zero-points {} -body {
    logic::figures [sequence logic_seq_good.log] [reset logic_reset_zero_points.log]
} -returnCodes error -result {the reset test made no checks}

# tools, compilation and simulation that fail
proc bench_without {tool} {
    global root work
    set bin [file join $work without_$tool]
    file mkdir $bin
    foreach name {iverilog vvp timeout} {
        if {$name ne $tool} { file link -symbolic [file join $bin $name] [lindex [auto_execok $name] 0] }
    }
    set status [catch {exec env PATH=$bin [info nameofexecutable] [file join $root benches logic.tcl] [file join $work run_$tool] 2>@1} output]
    return [list $status [string map {"\nchild process exited abnormally" ""} $output]]
}
test missing-iverilog {} -body { bench_without iverilog } -result {1 {logic: iverilog is not on PATH, so the logic benches cannot run}}
test missing-vvp {} -body { bench_without vvp } -result {1 {logic: vvp is not on PATH, so the logic benches cannot run}}
test compile-error {} -body {
    logic::compile logic_broken [list [file join $cases logic_broken.sv]] $work
} -returnCodes error -match glob -result {iverilog failed on logic_broken: *syntax error*}
test simulate-timeout {} -body {
    set vvp [logic::compile logic_forever [list [file join $cases logic_forever.sv]] $work]
    logic::simulate $vvp [file join $work forever.log] 1
} -returnCodes error -result {vvp timed out after 1 s on logic_forever.vvp}
test simulate-no-program {} -body {
    logic::simulate [file join $work absent.vvp] [file join $work absent.log] 10
} -returnCodes error -match glob -result {vvp failed on absent.vvp: *}

# both benches on the tree as it stands
test real-benches {} -body {
    set output [exec [info nameofexecutable] [file join $root benches logic.tcl] [file join $work real]]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^([a-z_]+) = ([0-9]+)$} $line -> name value]} { dict set figures $name $value }
    }
    list [dict get $figures failures] [expr {[dict get $figures checks] > 10000}] \
        [dict get $figures reset_unknowns] [dict get $figures reset_points]
} -result {0 1 0 201}

file delete -force $work
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
