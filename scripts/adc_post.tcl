# code read from the adc bench's log, beside the ideal one
source [file join [file dirname [info script]] measure.tcl]

proc adc_post {log iin_text} {
    set figures [measure::figures $log]
    set vdd [measure::figure $figures vdd_v]
    set iref [measure::figure $figures iref_a]
    set bits {}
    foreach index {7 6 5 4 3 2 1 0} {
        lappend bits [measure::figure $figures code${index}_v]
    }
    if {[measure::figure $figures eoc_v] < 0.9 * $vdd} { error "no end of conversion seen" }

    set code [measure::decode $bits $vdd]
    lassign [measure::ideal_code [measure::value $iin_text] $iref] ideal clamped
    return [list iin_a [measure::value $iin_text] code $code ideal $ideal error_lsb [expr {abs($code - $ideal)}] out_of_range $clamped]
}

if {[info exists argv0] && [file tail $argv0] eq "adc_post.tcl"} {
    if {[catch {
        set result [adc_post [file join $env(SIGNOFF_DIR) run.log] $env(SIGNOFF_IIN)]
    } message]} {
        puts stderr "adc_post: $message"
        exit 1
    }
    foreach name {iin_a code ideal error_lsb} { puts "$name = [dict get $result $name]" }
}
