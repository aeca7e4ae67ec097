package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow flow.tcl]
set cases [file join $root tests cases]
set work [file join $root build flow_test]
file delete -force $work
file mkdir $work

# slack reports of report_checks -format slack_only, the worst group first or last
test slack-slow {} -body { flow::slack $cases/flow_setup_slow.rpt } -result 0.671
test slack-fast {} -body { flow::slack $cases/flow_setup_fast.rpt } -result 1.356
test slack-negative {} -body { flow::slack $cases/flow_hold_negative.rpt } -result -0.125
test slack-garbled {} -body { flow::slack $cases/flow_slack_garbled.rpt } -returnCodes error -match glob -result {*slack of clk is not a number: 'INF'}
test slack-empty {} -body { flow::slack $cases/flow_slack_empty.rpt } -returnCodes error -match glob -result {*: no slack}
test slack-missing {} -body { flow::slack $cases/flow_absent.rpt } -returnCodes error -match glob -result {no slack report at*}
test slack-not-a-report {} -body { flow::slack $cases/flow_power.rpt } -returnCodes error -match glob -result {*unread line*}

# worst of the two corners in both orders
test worst-slow-first {} -body { flow::worst {0.671 1.356} } -result 0.671
test worst-fast-first {} -body { flow::worst {1.356 0.671} } -result 0.671
test worst-negative {} -body { flow::worst {0.202 -0.125} } -result -0.125
test worst-negative-first {} -body { flow::worst {-0.125 0.202} } -result -0.125
test worst-garbled {} -body { flow::worst {0.671 nan} } -returnCodes error -match glob -result {*not a number*}
test worst-none {} -body { flow::worst {} } -returnCodes error -result {no slack to compare}

# check_setup is silent when every path is timed
test constrained {} -body { flow::check_constrained $cases/flow_constrained.rpt } -result {}
test unconstrained {} -body { flow::check_constrained $cases/flow_unconstrained.rpt } -returnCodes error -match glob -result {*4 input ports missing set_input_delay*}
test constrained-missing {} -body { flow::check_constrained $cases/flow_absent.rpt } -returnCodes error -match glob -result {no check_setup report*}

# route violations, counted in the metrics and listed in the router's report
test route-clean {} -body { flow::route_violations $cases/flow_route_clean.json $cases/flow_route_clean.rpt } -result 0
test route-violations {} -body {
    flow::route_violations $cases/flow_route_violations.json $cases/flow_route_violations.rpt
} -result 3
test route-disagree {} -body {
    flow::route_violations $cases/flow_route_violations.json $cases/flow_route_clean.rpt
} -returnCodes error -result {route metrics give 3 violations, the report lists 0}
test route-no-report {} -body {
    flow::route_violations $cases/flow_route_clean.json $cases/flow_absent.rpt
} -returnCodes error -match glob -result {no route violation report at*}
test route-no-metrics {} -body {
    flow::route_violations $cases/flow_absent.json $cases/flow_route_clean.rpt
} -returnCodes error -match glob -result {no route metrics at*}
test route-no-metric {} -body { flow::route_metric $cases/flow_route_no_metric.json } -returnCodes error -match glob -result {*no detailedroute__route__drc_errors}
test route-garbled-metrics {} -body { flow::route_metric $cases/flow_route_garbled.json } -returnCodes error -match glob -result {*not JSON}
test route-garbled-report {} -body { flow::route_report $cases/flow_hold_negative.rpt } -returnCodes error -match glob -result {*text but no violation listed}

# power at tt from report_power, in uW
test power {} -body { format %.2f [flow::power $cases/flow_power.rpt] } -result 210.07
test power-no-total {} -body { flow::power $cases/flow_power_no_total.rpt } -returnCodes error -match glob -result {*no total line}

# cell count and areas written by the openroad session
test design {} -body {
    set figures [flow::figures $cases/flow_design.rpt {cell_count area_um2 core_area_um2}]
    list [expr {int([dict get $figures cell_count])}] [format %.1f [dict get $figures area_um2]] [format %.1f [dict get $figures core_area_um2]]
} -result {181 2075.7 4384.2}
test design-no-area {} -body {
    flow::figures $cases/flow_design_no_area.rpt {cell_count area_um2}
} -returnCodes error -match glob -result {*no area_um2}

# the derates must survive write_sdc into the final SDC
test derates {} -body { flow::check_derates $cases/flow_final.sdc } -result {}
test derates-lost {} -body { flow::check_derates $cases/flow_no_late_derate.sdc } -returnCodes error -match glob -result {*no late derate of 1.05}
test derates-wrong {} -body { flow::check_derates $cases/flow_wrong_derate.sdc } -returnCodes error -match glob -result {*no early derate of 0.95}

# a command past its time is a failure
test run-timeout {} -body {
    flow::run {sleep 5} 1 $work/sleep.log "sleep"
} -returnCodes error -match glob -result {sleep timed out after 1 s*}
test run-failure {} -body { flow::run {false} 10 $work/false.log "false" } -returnCodes error -match glob -result {false failed*}

# the whole script on a PATH of stubs: tools that are missing, a flow that fails and one that leaves nothing
proc stubs {folder tools status} {
    file delete -force $folder
    file mkdir $folder
    foreach tool $tools {
        set handle [open [file join $folder $tool] w]
        puts $handle "#!/bin/sh\nexit $status"
        close $handle
        file attributes [file join $folder $tool] -permissions 0755
    }
    file link -symbolic [file join $folder timeout] [auto_execok timeout]
    return $folder
}

proc script {path arguments {signoff ""}} {
    global root work
    set names {PATH FLOW_HOME PDK_ROOT SIGNOFF_DIR}
    set saved [dict create]
    foreach name $names {
        if {[info exists ::env($name)]} { dict set saved $name $::env($name) }
    }
    set ::env(PATH) $path
    set ::env(FLOW_HOME) $work
    set ::env(PDK_ROOT) $work
    unset -nocomplain ::env(SIGNOFF_DIR)
    if {$signoff ne ""} { set ::env(SIGNOFF_DIR) $signoff }
    set status [catch {exec [info nameofexecutable] [file join $root flow flow.tcl] {*}$arguments 2> $work/stderr} output]
    foreach name $names {
        unset -nocomplain ::env($name)
        if {[dict exists $saved $name]} { set ::env($name) [dict get $saved $name] }
    }
    set handle [open $work/stderr]
    set errors [string trim [read $handle]]
    close $handle
    return [list $status [regexp -all -line {^\w+ = } $output] $errors]
}

foreach tool {make yosys openroad} {
    test missing-$tool {} -body {
        set others [lsearch -all -inline -not {make yosys openroad klayout} $tool]
        script [stubs $work/no_$tool $others 0] $work/run_no_$tool
    } -result [list 1 0 "flow: missing tool: $tool is not on PATH"]
}

test flow-fails {} -body {
    lrange [script [stubs $work/failing {make yosys openroad klayout} 2] $work/run_failing] 0 1
} -result {1 0}
test flow-fails-message {} -body {
    lindex [script [stubs $work/failing {make yosys openroad klayout} 2] $work/run_failing] 2
} -match glob -result {flow: ORFS flow failed, log in */run_failing/flow.log}
test flow-leaves-nothing {} -body {
    script [stubs $work/empty {make yosys openroad klayout} 0] $work/run_empty
} -match glob -result {1 0 {flow: the flow left no 6_final.odb in */run_empty/results/sky130hd/haicur_seq/base}}
test flow-signoff-dir {} -body {
    set result [script [stubs $work/empty {make yosys openroad klayout} 0] $work/run_ignored $work/run_signoff]
    list [lindex $result 0] [file exists $work/run_signoff/config.mk] [file exists $work/run_ignored]
} -result {1 1 0}
test flow-usage {} -body {
    lindex [script [stubs $work/empty {make yosys openroad klayout} 0] {one two}] 2
} -result {flow: usage: tclsh flow/flow.tcl [FOLDER]}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
