# types out the enable section of benches/doubling.sp: tclsh scripts/doubling_drives.tcl
# enables change 0.3 ns after each clock edge, the sequencer's clock-to-output time, and reach
# the drivers cell through a kit buffer as they would from the sequencer's flops

# enables high in each phase: I1, I2, S1, C1, written twice
set phases {
    {S1 O1 P2 P3 RD IN}
    {P1 S2 O2 P3 RD IN}
    {O1 O2 S3 OX RD PK}
    {P1 P2 OC RC PK STROBE}
}
set phases [concat $phases $phases]
set names {S1 O1 P1 S2 O2 P2 S3 OX OC P3 RX RC RD IN PK STROBE}

foreach name $names {
    set index [lsearch $names $name]
    set state [expr {$name in [lindex $phases 0]}]
    set points [list "0 [expr {$state ? "{vdd}" : 0}]"]
    for {set phase 1} {$phase < [llength $phases]} {incr phase} {
        set next [expr {$name in [lindex $phases $phase]}]
        if {$next == $state} { continue }
        # the strobe rises half a phase late, as the sequencer's falling-edge flop makes it
        set offset [expr {$name eq "STROBE" && $next ? "$phase.5" : $phase}]
        lappend points "{$offset*phase+0.3n} [expr {$state ? "{vdd}" : 0}]" "{$offset*phase+0.5n} [expr {$next ? "{vdd}" : 0}]"
        set state $next
    }
    if {[llength $points] == 1} {
        puts "ven$index en${index}_source VSS [lindex $points 0 1]"
    } else {
        puts "ven$index en${index}_source VSS pwl([join $points { }])"
    }
    puts "xen$index en${index}_source VSS VSS VDD VDD en$index sky130_fd_sc_hd__buf_1"
}
