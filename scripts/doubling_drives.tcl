# types out the switch-drive section of benches/doubling.sp: tclsh scripts/doubling_drives.tcl
set period 50e-9

# closed switches in each phase: I1, I2, S1, C1, written twice
set phases {
    {S1 O1 P2 P3 IN}
    {P1 S2 O2 P3 IN}
    {O1 O2 S3 OX PK}
    {P1 P2 OC PK}
}
set phases [concat $phases $phases]
set gates {S1 S2 S3}
set names {S1 O1 P1 S2 O2 P2 S3 OX OC P3 IN PK}

proc nanoseconds {seconds} {
    return [format %gn [expr {round($seconds * 1e12) / 1000.0}]]
}

# gate switches open at the edge and close 0.5 ns later, steering closes at 1 ns and opens at 2 ns
foreach name $names {
    set state [expr {$name in [lindex $phases 0]}]
    set points [list [list 0.0 $state]]
    for {set index 1} {$index < [llength $phases]} {incr index} {
        set next [expr {$name in [lindex $phases $index]}]
        if {$next == $state} { continue }
        set edge [expr {$index * $period}]
        if {$name in $gates} {
            set begin [expr {$next ? $edge + 0.5e-9 : $edge}]
        } else {
            set begin [expr {$next ? $edge + 1e-9 : $edge + 2e-9}]
        }
        lappend points [list $begin $state] [list [expr {$begin + 0.5e-9}] $next]
        set state $next
    }
    foreach suffix {"" B} inverted {0 1} {
        set node $name$suffix
        set lower [string tolower $node]
        set pairs {}
        foreach point $points {
            lassign $point time level
            lappend pairs "[nanoseconds $time] [expr {$level != $inverted ? "{vdd}" : 0}]"
        }
        puts "vdrv_$lower drv_$lower VSS pwl([join $pairs { }])"
        puts "rdrv_$lower drv_$lower $node 500"
        puts "cwire_$lower $node VSS 10f"
    }
}
