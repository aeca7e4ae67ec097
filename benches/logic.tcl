# the sequencer's self-checking bench around the model, and its reset test, in Icarus
# usage: tclsh benches/logic.tcl [FOLDER], from the project root; under signoff FOLDER is $SIGNOFF_DIR

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable seconds 120
    variable benches {
        haicur_seq_tb {
            sources {rtl/haicur_seq.sv model/haicur_model.sv tb/haicur_seq_tb.sv}
            summary {checks failures}
        }
        haicur_reset_tb {
            sources {rtl/haicur_seq.sv tb/haicur_reset_tb.sv}
            summary {checks failures reset_unknowns reset_points}
        }
    }
}

proc logic::require {tools} {
    foreach tool $tools {
        if {[auto_execok $tool] eq ""} { error "$tool is not on PATH, so the logic benches cannot run" }
    }
}

proc logic::compile {top sources work} {
    variable root
    set output [file join $work $top.vvp]
    file delete -force $output
    set paths [lmap source $sources { file join $root $source }]
    if {[catch {exec iverilog -g2012 -Wall -s $top -o $output {*}$paths 2>@1} message]} {
        error "iverilog failed on $top: $message"
    }
    if {![file exists $output]} { error "iverilog wrote no $output" }
    return $output
}

# coreutils' timeout stops vvp and exits with 124 when the limit is reached
proc logic::simulate {vvp log seconds} {
    file delete -force $log
    if {[catch {exec timeout -k 5 $seconds vvp -n $vvp > $log 2>@1} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 124} {
            error "vvp timed out after $seconds s on [file tail $vvp]"
        }
        error "vvp failed on [file tail $vvp]: $message"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    return $text
}

# the named counts of a bench's summary, each printed once as a whole number
proc logic::summary {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([a-z_]+)\s*=\s*(.*?)\s*$} $line -> name value] || $name ni $names} { continue }
        if {[dict exists $found $name]} { error "summary line $name is printed twice" }
        if {![regexp {^[0-9]+$} $value]} { error "summary line $name = $value is not a count" }
        dict set found $name [scan $value %d]
    }
    foreach name $names {
        if {![dict exists $found $name]} { error "no summary line $name = N" }
    }
    if {[dict get $found failures] > [dict get $found checks]} {
        error "[dict get $found failures] failures in [dict get $found checks] checks"
    }
    return $found
}

# the reset test's own failures (outputs defined but not parked) count with the sequencer bench's
proc logic::figures {sequence reset} {
    if {[dict get $sequence checks] == 0} { error "the sequencer bench made no checks" }
    if {[dict get $reset checks] == 0 || [dict get $reset reset_points] == 0} { error "the reset test made no checks" }
    return [dict create \
        failures [expr {[dict get $sequence failures] + [dict get $reset failures]}] \
        checks [expr {[dict get $sequence checks] + [dict get $reset checks]}] \
        reset_unknowns [dict get $reset reset_unknowns] \
        reset_points [dict get $reset reset_points]]
}

# failed checks as the benches print them
proc logic::failed_lines {text} {
    return [lsearch -all -inline -regexp [split $text \n] {^(fail at |further failures)}]
}

# both benches into one folder
proc logic::run {work} {
    variable benches
    variable seconds
    require {iverilog vvp timeout}
    file mkdir $work
    set results [dict create]
    set messages {}
    dict for {top setup} $benches {
        set vvp [compile $top [dict get $setup sources] $work]
        set text [simulate $vvp [file join $work $top.log] $seconds]
        if {[catch {summary $text [dict get $setup summary]} message]} { error "$top: $message" }
        dict set results $top $message
        foreach line [failed_lines $text] { lappend messages "$top: $line" }
    }
    return [list [figures [dict get $results haicur_seq_tb] [dict get $results haicur_reset_tb]] $messages]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    proc fail {message} {
        puts stderr "logic: $message"
        exit 1
    }

    if {[llength $argv] == 1} {
        set work [file normalize [lindex $argv 0]]
    } elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)]} {
        set work $env(SIGNOFF_DIR)
    } else {
        fail "usage: tclsh benches/logic.tcl FOLDER, or under signoff with SIGNOFF_DIR set"
    }

    if {[catch {logic::run $work} result]} { fail $result }
    lassign $result figures messages
    foreach line $messages { puts $line }
    foreach name {failures checks reset_unknowns reset_points} {
        puts "$name = [dict get $figures $name]"
    }
}
