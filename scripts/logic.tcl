# make logic: the sequencer's self-checking bench and reset test, then its OpenROAD flow
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts tools.tcl]
source [file join $root benches logic.tcl]
cd $root
require_tools iverilog vvp timeout

# rows seq_bench and seq_reset of the locked limits
set limits {failures 0 reset_unknowns 0}
set status 0

puts "logic benches in build/logic"
if {[catch {logic::run [file join $root build logic]} result]} {
    puts stderr "make logic: $result"
    set status 1
} else {
    lassign $result figures messages
    foreach line $messages { puts $line }
    dict for {name value} $figures {
        if {![dict exists $limits $name]} {
            puts [format "%-15s %8d" $name $value]
            continue
        }
        set limit [dict get $limits $name]
        set verdict [expr {$value <= $limit ? "met" : "missed"}]
        puts [format "%-15s %8d   at most %d, %s" $name $value $limit $verdict]
        if {$verdict ne "met"} { set status 1 }
    }
}

# the flow prints its own figures, and its exit status is passed on
puts ""
if {![file exists flow/flow.tcl]} {
    puts stderr "make logic: flow/flow.tcl is not there, so the flow was not run"
    exit 1
}
puts "flow in build/flow"
if {[catch {exec [info nameofexecutable] flow/flow.tcl build/flow >@ stdout 2>@ stderr} message options]} {
    set code [dict get $options -errorcode]
    set flow_status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    puts stderr "make logic: the flow failed (exit status $flow_status)"
    if {$status == 0} { set status $flow_status }
}
exit $status
