# loop gain tables, phase margin and the cascode break in a memory cell

namespace eval loop {}

# frequency, real and imaginary part per line, as ngspice's wrdata writes a complex vector
proc loop::read_table {path} {
    if {![file readable $path]} { error "no loop gain table at $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set table {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} { continue }
        if {[llength $line] != 3} { error "$path: expected frequency, real and imaginary part, got '$line'" }
        foreach word $line {
            if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $word]} { error "$path: '$word' is not a number" }
        }
        lappend table [lmap word $line { expr {double($word)} }]
    }
    if {[llength $table] < 2} { error "$path: fewer than two points" }
    return $table
}

# least phase margin over every unity crossing of a loop gain T, where negative feedback is T > 0 at low frequency
proc loop::margin {table} {
    if {[llength $table] < 2} { error "fewer than two points" }

    set points {}
    set previous_frequency 0
    set previous_phase ""
    foreach point $table {
        lassign $point frequency real imaginary
        if {$frequency <= $previous_frequency} { error "frequencies must rise, got $frequency after $previous_frequency" }
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude == 0} { error "loop gain is zero at $frequency Hz" }
        set phase [expr {atan2($imaginary, $real) * 180 / acos(-1)}]
        if {$previous_phase ne ""} {
            while {$phase - $previous_phase > 180} { set phase [expr {$phase - 360}] }
            while {$phase - $previous_phase < -180} { set phase [expr {$phase + 360}] }
        }
        lappend points [list $frequency [expr {20 * log10($magnitude)}] $phase]
        set previous_frequency $frequency
        set previous_phase $phase
    }

    lassign [lindex $points 0] first_frequency dc_gain_db dc_phase
    if {$dc_gain_db <= 0} { error "loop gain is not above 1 at $first_frequency Hz" }
    if {abs($dc_phase) > 90} { error "loop gain has phase $dc_phase deg at $first_frequency Hz, which is positive feedback" }

    set result ""
    for {set i 0} {$i < [llength $points] - 1} {incr i} {
        lassign [lindex $points $i] f1 gain1 phase1
        lassign [lindex $points $i+1] f2 gain2 phase2
        if {($gain1 > 0) == ($gain2 > 0)} { continue }

        # straight in log frequency and dB between the two points
        set t [expr {$gain1 / ($gain1 - $gain2)}]
        set frequency [expr {$f1 * pow($f2 / $f1, $t)}]
        set margin [expr {180 + $phase1 + $t * ($phase2 - $phase1)}]
        if {$result eq "" || $margin < [dict get $result pm_deg]} {
            set result [dict create pm_deg $margin cross_hz $frequency]
        }
    }
    if {$result eq ""} { error "loop gain never falls to 1 below [lindex $points end 0] Hz" }
    dict set result dc_gain_db $dc_gain_db
    return $result
}

# cell netlist with the regulated cascode opened at xm3's gate, which moves from drain to the new net sense
proc loop::open_cascode {netlist cell} {
    set lines {}
    foreach line [split $netlist \n] {
        if {[string match +* [string trimleft $line]] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string trim [string range [string trimleft $line] 1 end]]"
        } else {
            lappend lines $line
        }
    }

    set inside 0
    set found 0
    set result {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            set inside 1
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && $first eq "xm3"} {
            if {![string equal -nocase [lindex $words 2] drain]} { error "$cell: xm3's gate is [lindex $words 2], not drain" }
            incr found
            set line [join [lreplace $words 2 2 sense]]
        }
        lappend result $line
    }
    if {$found != 1} { error "$cell: expected one xm3 in the subcircuit, found $found" }
    return [join $result \n]
}
