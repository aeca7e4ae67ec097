# types out the enable section of benches/offset.sp: tclsh scripts/offset_drives.tcl
# enables change 0.3 ns after each clock edge, the sequencer's clock-to-output time, and reach
# the drivers cell through a kit buffer as they would from the sequencer's flops

# the reset state for two periods, a first frame at the nominal input whose C1 lasts two periods with no
# strobe, seven searched frames of I1, I2, S1 and C1, each input phase one period long as in the fast
# frame, then a last frame whose C1 lasts four periods with no strobe
set searched 7
set phases {{{S1 O1 P2 S3 RD PK} 2}}
lappend phases {{S1 O1 P2 S3 RD IN} 1} {{P1 S2 O2 S3 RD IN} 1} {{O1 O2 S3 OX RD PK} 1} {{P1 P2 OC RC PK} 2}
for {set frame 0} {$frame < $searched} {incr frame} {
    lappend phases {{S1 O1 P2 S3 RD IN} 1} {{P1 S2 O2 S3 RD IN} 1} {{O1 O2 S3 OX RD PK} 1} {{P1 P2 OC RC PK STROBE} 1}
}
lappend phases {{S1 O1 P2 S3 RD IN} 1} {{P1 S2 O2 S3 RD IN} 1} {{O1 O2 S3 OX RD PK} 1} {{P1 P2 OC RC PK} 4}
set names {S1 O1 P1 S2 O2 P2 S3 OX OC P3 RX RC RD IN PK STROBE}

proc level {name phase} {
    return [expr {$name in [lindex $phase 0] ? "{vdd}" : 0}]
}

foreach name $names {
    set index [lsearch $names $name]
    set state [level $name [lindex $phases 0]]
    set points [list "0 $state"]
    set start 0
    foreach phase $phases {
        set next [level $name $phase]
        if {$next ne $state} {
            # the strobe rises half a phase late, as the sequencer's falling-edge flop makes it
            set at [expr {$name eq "STROBE" && $next ne "0" ? $start + 0.5 : $start}]
            lappend points "{$at*period+0.3n} $state" "{$at*period+0.5n} $next"
            set state $next
        }
        incr start [lindex $phase 1]
    }
    if {[llength $points] == 1} {
        puts "ven$index en${index}_source VSS [lindex $points 0 1]"
    } else {
        puts "ven$index en${index}_source VSS pwl([join $points { }])"
    }
    puts "xen$index en${index}_source VSS VSS VDD VDD en$index sky130_fd_sc_hd__buf_1"
}
