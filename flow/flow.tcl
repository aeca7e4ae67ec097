# tclsh flow/flow.tcl [FOLDER]: the sequencer through ORFS for sky130hd, with its slack, route violations, area and power
package require json

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable tools {make yosys openroad klayout timeout}
    variable design haicur_seq
    variable corners {slow fast}
    variable liberty {
        slow sky130_fd_sc_hd__ss_100C_1v60.lib
        fast sky130_fd_sc_hd__ff_n40C_1v95.lib
        typical sky130_fd_sc_hd__tt_025C_1v80.lib
    }
    # time-outs, several times a clean run on two threads
    variable flow_seconds 900
    variable sta_seconds 100
}

proc flow::require_tools {tools} {
    foreach tool $tools {
        if {[auto_execok $tool] eq ""} { error "missing tool: $tool is not on PATH" }
    }
}

proc flow::text {path what} {
    if {![file isfile $path] || ![file readable $path]} { error "no $what at $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc flow::number {text what} {
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]} {
        error "$what is not a number: '$text'"
    }
    return [expr {double($text)}]
}

proc flow::worst {slacks} {
    if {[llength $slacks] == 0} { error "no slack to compare" }
    foreach slack $slacks { number $slack "slack" }
    return [tcl::mathfunc::min {*}$slacks]
}

# worst slack of a 'report_checks -format slack_only' listing, one line a path group
proc flow::slack {path} {
    set text [text $path "slack report"]
    set slacks [list]
    set header 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match ---* $line]} { continue }
        if {!$header && [regexp {^Group\s+Slack$} $line]} { set header 1; continue }
        if {!$header || ![regexp {^(\S+)\s+(\S+)$} $line -> group value]} { error "$path: unread line '$line'" }
        lappend slacks [number $value "$path: slack of $group"]
    }
    if {[llength $slacks] == 0} { error "$path: no slack" }
    return [worst $slacks]
}

# check_setup lists unclocked registers, unconstrained endpoints and loops, and nothing when all is timed
proc flow::check_constrained {path} {
    set text [string trim [text $path "check_setup report"]]
    if {$text ne ""} { error "$path: not every path is timed: [lindex [split $text \n] 0]" }
}

# violations after detailed routing, from the metrics and from the router's report, which must agree
proc flow::route_metric {path} {
    set text [text $path "route metrics"]
    if {[catch {json::json2dict $text} metrics]} { error "$path: not JSON" }
    set key detailedroute__route__drc_errors
    if {![dict exists $metrics $key]} { error "$path: no $key" }
    set count [dict get $metrics $key]
    if {![string is integer -strict $count] || $count < 0} { error "$path: $key is not a count: '$count'" }
    return $count
}

proc flow::route_report {path} {
    set text [text $path "route violation report"]
    set count [regexp -all -line {^\s*violation type:} $text]
    if {$count == 0 && [string trim $text] ne ""} { error "$path: text but no violation listed" }
    return $count
}

proc flow::route_violations {metrics report} {
    set counted [route_metric $metrics]
    set listed [route_report $report]
    if {$counted != $listed} { error "route metrics give $counted violations, the report lists $listed" }
    return $counted
}

# total of a report_power listing, in uW
proc flow::power {path} {
    set text [text $path "power report"]
    if {![regexp -line {^\s*Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $text -> internal switching leakage total]} {
        error "$path: no total line"
    }
    set watts [number $total "$path: total power"]
    if {$watts <= 0} { error "$path: total power is not positive: $total" }
    return [expr {$watts * 1e6}]
}

# 'name = number' lines, each of the names once
proc flow::figures {path names} {
    set text [text $path "figures"]
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> name value]} { continue }
        if {[dict exists $figures $name]} { error "$path: $name given twice" }
        dict set figures $name [number $value "$path: $name"]
    }
    foreach name $names {
        if {![dict exists $figures $name]} { error "$path: no $name" }
    }
    return $figures
}

# sky130hd has no derate of its own, so the SDC's must reach the final SDC
proc flow::check_derates {path} {
    set text [text $path "final SDC"]
    foreach {edge factor} {early 0.95 late 1.05} {
        set found 0
        foreach {line value} [regexp -all -inline -line "^set_timing_derate -$edge (\\S+)\\s*$" $text] {
            if {abs([number $value "$path: $edge derate"] - $factor) < 1e-6} { set found 1 }
        }
        if {!$found} { error "$path: no $edge derate of $factor" }
    }
}

# a command with its output in a log, which fails on a non-zero exit or after the given time
proc flow::run {command seconds log what} {
    if {[catch {exec timeout -k 10 $seconds {*}$command >& $log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] in {124 137}} {
            error "$what timed out after $seconds s, log in $log"
        }
        error "$what failed, log in $log"
    }
}

proc flow::config {folder} {
    variable root
    variable design
    variable liberty
    set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
    set handle [open [file join $folder config.mk] w]
    puts $handle [subst {export DESIGN_NAME = $design
export PLATFORM = sky130hd
export VERILOG_FILES = $root/rtl/haicur_seq.sv
export SDC_FILE = $root/flow/constraint.sdc

export CORNERS = slow fast
export SLOW_LIB_FILES = $lib/[dict get $liberty slow]
export FAST_LIB_FILES = $lib/[dict get $liberty fast]

export CORE_UTILIZATION = 40
export NUM_CORES = 2

# hold is repaired with both corners in one session, and timed here with one corner at a time
export HOLD_SLACK_MARGIN = 0.1

# pins clear of the met4 stripes' via stacks, against which one output pin kept a spacing
# violation in a trial with the default 1 um (the present RTL routes clean with either)
export CORE_MARGIN = 4
# buffer_ports otherwise puts delay cells (clkdlybuf4s15_1) on the ports
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2}]
    close $handle
}

# one openroad session on the final layout with its SDC and SPEF, with one corner loaded
proc flow::session {folder results corner} {
    variable liberty
    variable sta_seconds
    variable load_script
    variable timing_script
    variable typical_script
    set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/[dict get $liberty $corner]
    set script [file join $folder sta_$corner.tcl]
    set handle [open $script w]
    puts $handle [string map [list @corner@ $corner @lib@ $lib @results@ $results @folder@ $folder] \
        $load_script[expr {$corner eq "typical" ? $typical_script : $timing_script}]]
    close $handle
    run [list openroad -exit -no_init -threads 2 $script] $sta_seconds [file join $folder sta_$corner.log] "openroad at $corner"
}

# the routed design with one corner's Liberty and parasitics
set flow::load_script {define_corners @corner@
read_liberty -corner @corner@ @lib@
read_db @results@/6_final.odb
read_sdc @results@/6_final.sdc
read_spef -corner @corner@ @results@/6_final.spef
set_propagated_clock [all_clocks]
}

set flow::timing_script {
check_setup -verbose > @folder@/unconstrained_@corner@.rpt
report_checks -path_delay max -scenes @corner@ -format slack_only -digits 3 > @folder@/setup_@corner@.rpt
report_checks -path_delay min -scenes @corner@ -format slack_only -digits 3 > @folder@/hold_@corner@.rpt
}

# power at tt, 1.8 V and 25 C, with the clock at 32 MHz and every input toggling at a tenth of the
# clock rate, propagated through the logic. About 100 uW of it is the clock tree and the registers'
# clock pins, which no input activity changes
set flow::typical_script {
set_power_activity -input -activity 0.1
report_power -scene @corner@ -digits 4 > @folder@/power.rpt

# cells with a function, clock and repair buffers among them: fill, tap, decap and antenna diodes are left out
set block [ord::get_db_block]
set count 0
set area 0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getType] in {CORE_SPACER CORE_WELLTAP CORE_ANTENNACELL}} { continue }
    if {[string match *__decap_* [$master getName]]} { continue }
    incr count
    set area [expr {$area + double([$master getWidth]) * [$master getHeight]}]
}
set dbu [$block getDefUnits]
set core [$block getCoreArea]
set die [$block getDieArea]
set handle [open @folder@/design.rpt w]
puts $handle "cell_count = $count"
puts $handle "area_um2 = [expr {$area / $dbu / $dbu}]"
puts $handle "core_area_um2 = [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]"
puts $handle "die_width_um = [expr {double([$die dx]) / $dbu}]"
puts $handle "die_height_um = [expr {double([$die dy]) / $dbu}]"
close $handle
}

proc flow::main {arguments} {
    variable tools
    variable design
    variable corners
    variable flow_seconds

    require_tools $tools
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} { error "$name does not name a folder" }
    }
    if {[llength $arguments] > 1} { error "usage: tclsh flow/flow.tcl \[FOLDER\]" }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } elseif {[llength $arguments] == 1} {
        set folder [lindex $arguments 0]
    } else {
        set folder build/flow
    }
    set folder [file normalize $folder]

    # every run starts from an empty flow
    file mkdir $folder
    foreach name {logs objects reports results config.mk flow.log design.rpt power.rpt} {
        file delete -force [file join $folder $name]
    }
    foreach path [glob -nocomplain -directory $folder sta_* setup_*.rpt hold_*.rpt unconstrained_*.rpt] {
        file delete -force $path
    }
    config $folder

    # make runs in the folder, so that what the tools write beside their results stays there
    set ::env(TMPDIR) /tmp
    set ::env(NUM_CORES) 2
    set here [pwd]
    cd $folder
    set failed [catch {
        run [list make -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$folder/config.mk WORK_HOME=$folder finish] \
            $flow_seconds [file join $folder flow.log] "ORFS flow"
    } message]
    cd $here
    if {$failed} { error $message }
    measure $folder
}

# figures of a finished flow in the folder, printed as 'name = number'
proc flow::measure {folder} {
    variable design
    variable corners

    set stage sky130hd/$design/base
    set results [file join $folder results $stage]
    foreach name {6_final.odb 6_final.sdc 6_final.spef 6_final.gds} {
        if {![file isfile [file join $results $name]]} { error "the flow left no $name in $results" }
    }
    check_derates [file join $results 6_final.sdc]

    # each figure on its own, so that one unread report leaves the others standing
    set rows [list]
    set errors [list]
    set slacks [dict create]
    foreach corner [list {*}$corners typical] {
        if {[catch {session $folder $results $corner} value]} { lappend errors $value }
    }
    foreach corner $corners {
        if {[catch {check_constrained [file join $folder unconstrained_$corner.rpt]} value]} {
            lappend errors $value
            continue
        }
        foreach check {setup hold} {
            if {[catch {slack [file join $folder ${check}_$corner.rpt]} value]} {
                lappend errors $value
            } else {
                dict set slacks $check $corner $value
            }
        }
    }
    foreach check {setup hold} {
        if {[dict exists $slacks $check] && [dict size [dict get $slacks $check]] == [llength $corners]} {
            lappend rows ${check}_slack_ns [worst [dict values [dict get $slacks $check]]]
        }
    }
    foreach check {setup hold} {
        foreach corner $corners {
            if {[dict exists $slacks $check $corner]} {
                lappend rows ${check}_slack_${corner}_ns [dict get $slacks $check $corner]
            }
        }
    }
    if {[catch {
        route_violations [file join $folder logs $stage 5_2_route.json] [file join $folder reports $stage 5_route_drc.rpt]
    } value]} {
        lappend errors $value
    } else {
        lappend rows route_violations $value
    }
    if {[catch {figures [file join $folder design.rpt] {cell_count area_um2 core_area_um2 die_width_um die_height_um}} value]} {
        lappend errors $value
    } else {
        lappend rows {*}$value
    }
    if {[catch {power [file join $folder power.rpt]} value]} {
        lappend errors $value
    } else {
        lappend rows power_uw $value
    }

    foreach {name value} $rows {
        switch -glob -- $name {
            *_count - route_violations { puts [format "%s = %d" $name [expr {round($value)}]] }
            *_slack* { puts [format "%s = %.3f" $name $value] }
            default { puts [format "%s = %.2f" $name $value] }
        }
    }
    if {[llength $errors] > 0} { error [join $errors \n] }
}

if {[info exists argv0] && [file tail $argv0] eq "flow.tcl"} {
    if {[catch {flow::main $argv} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
