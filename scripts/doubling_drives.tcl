# types out the enable section of benches/doubling.sp: tclsh scripts/doubling_drives.tcl
# enables change 0.3 ns after each clock edge, the sequencer's clock-to-output time, and reach
# the drivers cell through a kit buffer as they would from the sequencer's flops

# enables high in each phase: the reset state, I1, I2, S1, C1, I1 and I2 with S/H3 held on CMP,
# S/H3 on BUS into the column's park load, S2 and C2
# in the eighth phase the column's two switches join BUS to PARKC, a replica of a sampling nMOS
# memory, so S/H3 drives BUS at the level an nMOS memory samples at, as in Bj
set phases {
    {S1 O1 P2 S3 RD PK}
    {S1 O1 P2 S3 RD IN}
    {P1 S2 O2 S3 RD IN}
    {O1 O2 S3 OX RD PK}
    {P1 P2 OC RD PK STROBE}
    {S1 O1 P2 OC RD IN}
    {P1 S2 O2 OC RD IN}
    {P1 P2 OX RD IN PK}
    {O1 O2 S3 OX RD PK}
    {P1 P2 OC RD PK STROBE}
}
set names {S1 O1 P1 S2 O2 P2 S3 OX OC P3 RX RC RD IN PK STROBE}

proc level {name phase} {
    return [expr {$name in $phase ? "{vdd}" : 0}]
}

foreach name $names {
    set index [lsearch $names $name]
    set state [level $name [lindex $phases 0]]
    set points [list "0 $state"]
    for {set phase 1} {$phase < [llength $phases]} {incr phase} {
        set next [level $name [lindex $phases $phase]]
        if {$next eq $state} { continue }
        # the strobe rises half a phase late, as the sequencer's falling-edge flop makes it
        set offset [expr {$name eq "STROBE" && $next ne "0" ? "$phase.5" : $phase}]
        lappend points "{$offset*phase+0.3n} $state" "{$offset*phase+0.5n} $next"
        set state $next
    }
    if {[llength $points] == 1} {
        puts "ven$index en${index}_source VSS [lindex $points 0 1]"
    } else {
        puts "ven$index en${index}_source VSS pwl([join $points { }])"
    }
    puts "xen$index en${index}_source VSS VSS VDD VDD en$index sky130_fd_sc_hd__buf_1"
}
